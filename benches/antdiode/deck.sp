* sable_antdiode forward and reverse current
* python3 -m sable.antdiode_bench fills in the models, the extracted netlist and the control
* block, which takes one operating point with DIODE 0.6 V and 0.7 V below VNB and one with it
* 1.8 V above, and echoes the DIODE source's current at each.
{HEADER}
{NETLIST}
.option gmin={GMIN}
{CIRCUIT}
vvnb vnb 0 0
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvpwr vpwr 0 {vdd}
vdiode diode 0 0
.control
{CONTROL}
echo "sable done"
.endc
.end
