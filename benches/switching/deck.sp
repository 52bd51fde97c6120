{TITLE}
* python3 -m sable.switching fills in the models, the extracted netlist, the cell with a
* ramp source on each input, and the control block: two AC runs of the output for each arc
* and a pulse of each arc at each load.
{HEADER}
{NETLIST}
{CIRCUIT}
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
cload y 0 10f
* The probe carries no current but in the AC runs, where it reads the output's admittance.
iprobe 0 y dc 0 ac 1
.control
{CONTROL}
echo "sable done"
.endc
.end
