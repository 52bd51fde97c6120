* sable_tap rail isolation
* The supply reaches VPWR through 1 Mohm, so any path through the slice pulls VPWR down.
Vsupply supply 0 {vdd}
Rfeed supply vpwr 1meg
Xtap 0 vpwr sable_tap
.control
op
let rail_ratio = v(vpwr) / v(supply)
echo "rail_ratio = $&rail_ratio"
.endc
.end
