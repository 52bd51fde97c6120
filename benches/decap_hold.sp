* sable_decap_x4 tie hold and rail isolation
* The supply reaches VPWR through 1 Mohm, so any path through the cell pulls VPWR down.
Vsupply supply 0 {vdd}
Rfeed supply vpwr 1meg
Xdut 0 0 vpwr vpwr sable_decap_x4
.control
op
let rail_ratio = v(vpwr) / v(supply)
let hi_ratio = v(xdut.hi) / v(supply)
let lo_margin = 1 - v(xdut.lo) / v(supply)
echo "rail_ratio = $&rail_ratio"
echo "hi_ratio = $&hi_ratio"
echo "lo_margin = $&lo_margin"
.endc
.end
