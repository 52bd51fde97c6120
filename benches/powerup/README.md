# Tie and decap power-up

This study checks whether SABLE's tie outputs settle when the supply ramps up from 0 V with every node discharged. It chose the tie circuits of the leaves, and the power-up bench of the sign-off (`powerup.sp` beside it, Idle and switching energy, section "Power-up") now checks the drawn cells on their extracted netlists. The case under study is the decap's tie pair. When VPWR ramps, the pfet gate capacitor couples LO up with VPWR and the nfet gate capacitor holds HI near VGND. If the pull-up of HI is gated by LO and the pull-down of LO is gated by HI, both are then off, and only leakage can release them. While they are held, each capacitor's gate sits at its own rail, so the decap gives almost no capacitance between VPWR and VGND.

The circuits are schematic-level ngspice netlists with hand-written transistors. They follow the leaf table of the SABLE architecture (section Leaves), and a diode-connected variant of each tie is added for comparison.

## Circuits

Every pull-up is `sky130_fd_pr__pfet_01v8_hvt` and every pull-down is `sky130_fd_pr__nfet_01v8`. VPB is tied to VPWR and VNB to VGND, as the tap slice ties them in the macro. The internal node of a tie cell is called `hold`.

| Circuit | Device | Drain | Gate | Source | Body |
|---|---|---|---|---|---|
| pair (two-device tie pair) | pfet | HI | LO | VPWR | VPB |
| | nfet | LO | HI | VGND | VNB |
| tiehi (planned sable_tiehi) | pfet | HI | hold | VPWR | VPB |
| | nfet | hold | HI | VGND | VNB |
| tielo (planned sable_tielo) | nfet | LO | hold | VGND | VNB |
| | pfet | hold | LO | VPWR | VPB |
| tiehi_diode | pfet | HI | hold | VPWR | VPB |
| | nfet | hold | hold | VGND | VNB |
| tielo_diode | nfet | LO | hold | VGND | VNB |
| | pfet | hold | hold | VPWR | VPB |
| caps (decap gate capacitors) | 2 nfet fingers | VGND | HI | VGND | VNB |
| | 2 pfet fingers | VPWR | LO | VPWR | VPB |

| Device | W (um) | L (um) | Fingers | Note |
|---|---|---|---|---|
| tie nfet and tie pfet | 0.42 | 0.15 | 1 | source and drain 0.29 um long, so AD = AS = 0.29·W and PD = PS = 2·W + 0.58 |
| decap nfet | 0.55 | 0.5 | 2 | 0.55 um² of gate, about the kit's decap_4 |
| decap pfet | 0.87 | 0.5 | 2 | 0.87 um² of gate, about the kit's decap_4 |
| spare-gate input (load) | 0.84 | 0.15 | 1 nfet and 1 pfet | one inverter input, with the tie devices' diffusion |

Each tie circuit is run with several loads. The names in the results join the tie circuit and its load.

| Name | Ties | Load on HI and LO |
|---|---|---|
| pair_decap | pair | one caps |
| cells_decap | tiehi and tielo | one caps |
| diode_decap | tiehi_diode and tielo_diode | one caps |
| pair_alone, cells_alone, diode_alone | as above | none |
| cells_inputs, diode_inputs | as above | four spare-gate inputs on each output |
| cells_decap16, diode_decap16 | as above | four caps (16 decap columns) |
| cells64, diode64, cells256, diode256 | as above | 16 and 64 caps |
| rails_decap | none | one caps with its gates on VPWR and VGND, the correctly biased reference |

## Running the study

You run the study from the project's root:

```sh
bash benches/powerup/run.sh
```

The script fills one run folder for each corner under `build/powerup/`. It copies the decks and `tie_circuits.sp` there, writes `models.spice` from the includes of the corner's section of the kit's combined `sky130.lib.spice`, writes `corner.spice` with the supply and the temperature, and copies the kit's `spinit` as `.spiceinit` with `set num_threads=1`. It then runs both decks at every corner side by side with `ngspice -b`. Each deck at each corner is one ngspice start. The run takes about 3 minutes on 8 cores.

| Corner | Models | VDD | Temperature |
|---|---|---|---|
| tt | tt | 1.8 V | 25 C |
| ss | ss | 1.6 V | 100 C |
| ss_cold | ss | 1.6 V | -40 C |

The tt and ss corners are the sign-off corners. The ss_cold corner is the kit's ss_n40C_1v60 condition. It is run because the release of a trapped tie depends on subthreshold leakage, which falls by orders of magnitude at -40 C.

A run fails when the kit or ngspice is missing, when ngspice exits with an error, or when its log holds an error line or a failed convergence step. The result lines of each deck go to `build/powerup/CORNER/tie_decap_powerup.txt` and `tie_load_powerup.txt`, and the script prints them at the end. A time of -1 in these files means that the output never settled, and a LO time of 0 means that LO never rose above 10% of VDD.

## Method

The decks use the simulator options of the sign-off (gmin of 1e-15 S and reltol of 1e-4) and Gear integration, because trapezoidal integration rings in the supply current after each step.

`tie_decap_powerup.sp` starts every node at 0 V (`uic`) and ramps VPWR linearly to VDD in 10 us, 1 us and 100 ns, each run to 200 us with steps of at most 5 ns. A fourth run ramps in 10 us and goes on to 1 s with steps of at most 10 us, to find a release after milliseconds and to show that no circuit falls back later. Longer steps bring a release that comes some microseconds after the ramp up to 20% early. The settling times in the tables therefore come from the 5 ns runs, and from the 1 s run only where a circuit is still held at 200 us, where the step size changes the time by under 1%.

HI is settled from the last time it rises through 90% of VDD, and LO from the last time it falls through 10% of VDD. The settling delay is the later of the two, less the time at which VPWR reaches 90% of VDD.

The capacitance between VPWR and VGND comes from a 10 mV step of VPWR with a 10 ns edge, 1 us after the ramp ends and again near the end of each run (150 us, or 990 ms in the 1 s run). The current of each circuit is integrated on a 1 fF capacitor by a current-controlled source, because a `meas INTEG` of the sampled current is off by up to 10% after a step. The charge of the step is taken less the charge of an equal time before it, which removes the leakage current of a held tie. The biased capacitance comes from an AC run at 1 MHz about the DC operating point, and the leakage is the supply current at that point. Where the ties have settled, the step agrees with the AC run within 0.5%. The exception is diode_alone, whose 0.6 fF is up to 11% lower 1 us after the ramp and 3% lower at 1 s, because the internal nodes of its diode-connected devices still approach their rails by subthreshold current.

`tie_load_powerup.sp` ramps in 10 us and in 100 ns, runs to 40 us with 5 ns steps, and reports the settling times of the two tie circuits with 16, 64 and 256 decap columns.

## Results

The first table is for the 10 us ramp, in which VPWR reaches 90% of VDD at 9.00 us. The capacitance 1 us after the ramp is the one at 11 us.

| Corner | Circuit | HI above 90% | LO below 10% | C 1 us after ramp | C at 1 s | C biased | Leakage |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 25 C | pair_decap | 18.97 us | 18.97 us | 0.44 fF | 12.77 fF | 12.78 fF | 0.08 fA |
| tt, 1.8 V, 25 C | cells_decap | 9.00 us | 4.87 us | 13.98 fF | 13.97 fF | 13.98 fF | 0.11 fA |
| tt, 1.8 V, 25 C | diode_decap | 9.00 us | 4.33 us | 12.12 fF | 12.13 fF | 12.14 fF | 0.12 fA |
| tt, 1.8 V, 25 C | pair_alone | 9.00 us | 3.96 us | 1.20 fF | 1.20 fF | 1.20 fF | 0.02 fA |
| tt, 1.8 V, 25 C | cells_alone | 9.00 us | 3.96 us | 2.41 fF | 2.40 fF | 2.41 fF | 0.07 fA |
| tt, 1.8 V, 25 C | diode_alone | 9.00 us | never above | 0.54 fF | 0.57 fF | 0.57 fF | 0.06 fA |
| tt, 1.8 V, 25 C | cells_inputs | 9.00 us | 4.31 us | 15.71 fF | 15.74 fF | 15.72 fF | 6585 fA |
| tt, 1.8 V, 25 C | diode_inputs | 9.00 us | 4.54 us | 13.85 fF | 13.90 fF | 13.88 fF | 6584 fA |
| tt, 1.8 V, 25 C | cells_decap16 | 9.00 us | 5.28 us | 48.72 fF | 48.67 fF | 48.71 fF | 0.08 fA |
| tt, 1.8 V, 25 C | diode_decap16 | 9.00 us | 4.83 us | 46.86 fF | 46.83 fF | 46.87 fF | 0.08 fA |
| tt, 1.8 V, 25 C | rails_decap | no tie | no tie | 11.58 fF | 11.57 fF | 11.58 fF | -0.02 fA |
| ss, 1.6 V, 100 C | pair_decap | 14.50 us | 14.50 us | 0.49 fF | 12.52 fF | 12.53 fF | 0.12 fA |
| ss, 1.6 V, 100 C | cells_decap | 9.00 us | 4.92 us | 13.71 fF | 13.70 fF | 13.71 fF | 0.17 fA |
| ss, 1.6 V, 100 C | diode_decap | 9.00 us | 4.54 us | 11.91 fF | 11.94 fF | 11.93 fF | 0.15 fA |
| ss, 1.6 V, 100 C | pair_alone | 9.00 us | 3.66 us | 1.18 fF | 1.18 fF | 1.18 fF | 0.01 fA |
| ss, 1.6 V, 100 C | cells_alone | 9.00 us | 3.66 us | 2.36 fF | 2.36 fF | 2.36 fF | 0.01 fA |
| ss, 1.6 V, 100 C | diode_alone | 9.00 us | never above | 0.56 fF | 0.59 fF | 0.58 fF | 0.01 fA |
| ss, 1.6 V, 100 C | cells_inputs | 9.00 us | 4.22 us | 15.87 fF | 15.87 fF | 15.87 fF | 26038 fA |
| ss, 1.6 V, 100 C | diode_inputs | 9.00 us | 4.68 us | 14.06 fF | 14.11 fF | 14.09 fF | 26039 fA |
| ss, 1.6 V, 100 C | cells_decap16 | 9.00 us | 5.43 us | 47.78 fF | 47.73 fF | 47.76 fF | 0.54 fA |
| ss, 1.6 V, 100 C | diode_decap16 | 9.00 us | 5.11 us | 45.97 fF | 45.97 fF | 45.99 fF | 0.62 fA |
| ss, 1.6 V, 100 C | rails_decap | no tie | no tie | 11.35 fF | 11.34 fF | 11.35 fF | 0.03 fA |
| ss, 1.6 V, -40 C | pair_decap | 34.0 ms | 34.0 ms | 0.46 fF | 12.64 fF | 12.65 fF | 0.14 fA |
| ss, 1.6 V, -40 C | cells_decap | 9.00 us | 7.61 us | 13.84 fF | 13.83 fF | 13.84 fF | 0.19 fA |
| ss, 1.6 V, -40 C | diode_decap | 9.00 us | 6.53 us | 11.98 fF | 12.02 fF | 12.04 fF | 0.22 fA |
| ss, 1.6 V, -40 C | pair_alone | 9.00 us | 6.95 us | 1.19 fF | 1.19 fF | 1.19 fF | 0.03 fA |
| ss, 1.6 V, -40 C | cells_alone | 9.00 us | 6.95 us | 2.38 fF | 2.38 fF | 2.38 fF | 0.04 fA |
| ss, 1.6 V, -40 C | diode_alone | 9.00 us | never above | 0.52 fF | 0.57 fF | 0.58 fF | 0.04 fA |
| ss, 1.6 V, -40 C | cells_inputs | 9.00 us | 7.36 us | 15.89 fF | 15.88 fF | 15.89 fF | 1180 fA |
| ss, 1.6 V, -40 C | diode_inputs | 9.00 us | 6.81 us | 14.03 fF | 14.07 fF | 14.09 fF | 1180 fA |
| ss, 1.6 V, -40 C | cells_decap16 | 9.00 us | 7.95 us | 48.22 fF | 48.18 fF | 48.21 fF | 0.63 fA |
| ss, 1.6 V, -40 C | diode_decap16 | 9.01 us | 7.00 us | 46.36 fF | 46.37 fF | 46.41 fF | 0.68 fA |
| ss, 1.6 V, -40 C | rails_decap | no tie | no tie | 11.46 fF | 11.45 fF | 11.46 fF | 0.00 fA |

Table: power-up with a 10 us ramp (`bash benches/powerup/run.sh`, 2026-12-20, ngspice-45, `tie_decap_powerup.sp`).

A leakage below 1 fA is at the resolution of the operating point, because the models carry no gate tunnelling current and every junction of a settled tie is at 0 V. The leakage of the `_inputs` circuits is that of the eight loading inverters.

The second table gives the settling delay after VPWR reaches 90% of VDD for each ramp. A delay of 0 ns means that both outputs were settled by then.

| Corner | Circuit | 10 us ramp | 1 us ramp | 100 ns ramp |
|---|---|---|---|---|
| tt, 1.8 V, 25 C | pair_decap | 10.0 us | 10.2 us | 10.2 us |
| tt, 1.8 V, 25 C | cells_decap | 0 ns | 0 ns | 0 ns |
| tt, 1.8 V, 25 C | diode_decap | 0 ns | 0 ns | 0 ns |
| tt, 1.8 V, 25 C | cells_inputs | 0 ns | 0 ns | 0 ns |
| tt, 1.8 V, 25 C | diode_inputs | 0 ns | 0 ns | 0 ns |
| tt, 1.8 V, 25 C | cells_decap16 | 0 ns | 0 ns | 0 ns |
| tt, 1.8 V, 25 C | diode_decap16 | 0 ns | 0 ns | 1 ns |
| ss, 1.6 V, 100 C | pair_decap | 5.5 us | 6.5 us | 6.6 us |
| ss, 1.6 V, 100 C | cells_decap | 0 ns | 0 ns | 0 ns |
| ss, 1.6 V, 100 C | diode_decap | 0 ns | 0 ns | 0 ns |
| ss, 1.6 V, 100 C | cells_inputs | 0 ns | 0 ns | 0 ns |
| ss, 1.6 V, 100 C | diode_inputs | 0 ns | 0 ns | 0 ns |
| ss, 1.6 V, 100 C | cells_decap16 | 0 ns | 0 ns | 2 ns |
| ss, 1.6 V, 100 C | diode_decap16 | 1 ns | 1 ns | 3 ns |
| ss, 1.6 V, -40 C | pair_decap | 34.0 ms | over 200 us | over 200 us |
| ss, 1.6 V, -40 C | cells_decap | 0 ns | 50 ns | 30 ns |
| ss, 1.6 V, -40 C | diode_decap | 3 ns | 9 ns | 12 ns |
| ss, 1.6 V, -40 C | cells_inputs | 0 ns | 0 ns | 6 ns |
| ss, 1.6 V, -40 C | diode_inputs | 4 ns | 21 ns | 14 ns |
| ss, 1.6 V, -40 C | cells_decap16 | 0 ns | 128 ns | 85 ns |
| ss, 1.6 V, -40 C | diode_decap16 | 12 ns | 69 ns | 34 ns |

Table: settling delay after VPWR reaches 90% (`bash benches/powerup/run.sh`, 2026-12-20, ngspice-45, `tie_decap_powerup.sp`).

The third table gives the same delay for one tie pair of each kind with a larger decap load. Both kinds settle with every load, and the delay then grows with the load because a minimum tie device charges it.

| Corner | Ramp | cells16 | diode16 | cells64 | diode64 | cells256 | diode256 |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 25 C | 10 us | 0 ns | 0 ns | 1 ns | 2 ns | 4 ns | 6 ns |
| tt, 1.8 V, 25 C | 100 ns | 0 ns | 1 ns | 8 ns | 6 ns | 29 ns | 25 ns |
| ss, 1.6 V, 100 C | 10 us | 0 ns | 1 ns | 1 ns | 3 ns | 6 ns | 11 ns |
| ss, 1.6 V, 100 C | 100 ns | 0 ns | 3 ns | 16 ns | 15 ns | 55 ns | 52 ns |
| ss, 1.6 V, -40 C | 10 us | 0 ns | 12 ns | 560 ns | 252 ns | 1357 ns | 885 ns |
| ss, 1.6 V, -40 C | 100 ns | 86 ns | 34 ns | 279 ns | 120 ns | 913 ns | 436 ns |

Table: settling delay after VPWR reaches 90% with 16 to 256 decap columns on one tie pair (`bash benches/powerup/run.sh`, 2026-12-20, ngspice-45, `tie_load_powerup.sp`).

## Outcome

The case holds for the two-device tie pair with the decap capacitors on its outputs. From an all-zero start LO couples up to 88 to 89% of VDD at tt (1.59 to 1.61 V), 86 to 87% at ss and 100 C and 91% at ss and -40 C. HI stays near VGND, and the decap gives 0.44 to 0.49 fF between the rails, 3.4 to 3.9% of its biased 12.5 to 12.8 fF. The pair is released by subthreshold current through its pfet, about 10 us after VPWR reaches 90% at tt and 5.5 to 6.6 us at ss and 100 C. The release does not last milliseconds at the two sign-off corners, but it takes 34 ms at ss and -40 C. The same pair without the capacitors settles within the ramp at every corner, so the coupling of the decap causes the trap.

The planned sable_tiehi and sable_tielo, each with its own lightly loaded internal node, are not trapped. With one or four decaps they settle within 130 ns of VPWR reaching 90% at every corner and ramp. The diode-connected ties settle within 70 ns with the same loads. Their control node is set by the supply through the diode-connected device, whatever the output does, so they have no second state to be held in. With 64 and 256 decap columns at -40 C, where the delays are longest, they settle 1.5 to 2.3 times sooner than the planned ties. Their leakage is the same, below 1 fA for one tie pair.

You should therefore build sable_tiehi and sable_tielo as `tiehi_diode` and `tielo_diode`, and give sable_decap_x4 one of each, with separate `hold` nodes, in place of the two-device pair. HI then drives the gates of the nfet capacitors and LO the gates of the pfet capacitors, and no gate is connected to a rail. A power-up bench for these cells can start every node at 0 V, ramp VPWR in 100 ns and in 10 us, and require HI above 90% of VDD and LO below 10% of VDD no later than 1 us after VPWR reaches 90% of VDD, with the decap capacitance 1 us after that within 10% of its biased value. With up to 16 decap columns on one tie pair, the recommended circuits meet this limit with a margin of more than ten at tt, ss and ss at -40 C, and the two-device pair misses it by 4.5 us or more. A tie pair that drives 64 or more decap columns needs a wider tie device to keep that margin at -40 C.
