{TITLE}
* python3 -m sable.decap_bench fills in the models, the extracted netlist, two copies of the
* decap and the control block. The first copy, with its n-well diode, takes the leakage at
* the leakage bench's gmin; the second has VPWR and VPB on one source, which an AC run at VDD
* and a small step about VDD read the capacitance from.
{HEADER}
{NETLIST}
.option gmin={GMIN}
vlw lw 0 {vdd}
vlp lp 0 {vdd}
vlg lg 0 0
vlb lb 0 0
{CIRCUIT}
.control
{CONTROL}
echo "sable done"
.endc
.end
