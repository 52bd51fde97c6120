* Fill slices' rail isolation
* Each fill's VPWR is fed from the supply through 1 Mohm, so any path through the slice pulls it down.
Vsupply supply 0 {vdd}
Rfeed1 supply vpwr1 1meg
Xfill1 0 0 vpwr1 vpwr1 sable_fill1
Rfeed2 supply vpwr2 1meg
Xfill2 0 0 vpwr2 vpwr2 sable_fill2
Rfeed4 supply vpwr4 1meg
Xfill4 0 0 vpwr4 vpwr4 sable_fill4
.control
op
let fill1_ratio = v(vpwr1) / v(supply)
let fill2_ratio = v(vpwr2) / v(supply)
let fill4_ratio = v(vpwr4) / v(supply)
echo "fill1_ratio = $&fill1_ratio"
echo "fill2_ratio = $&fill2_ratio"
echo "fill4_ratio = $&fill4_ratio"
.endc
.end
