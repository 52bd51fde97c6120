magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 52 9
rect 0 9 9 129
rect 43 9 52 129
rect 0 129 52 138
<< ndiffc >>
rect 9 9 43 129
<< locali >>
rect 5 5 71 9
rect 5 9 9 203
rect 43 9 71 129
rect 9 129 71 141
rect 67 141 71 199
rect 9 199 71 203
<< viali >>
rect 9 141 67 199
<< metal1 >>
rect 0 135 80 141
rect 0 141 9 199
rect 67 141 80 199
rect 0 199 80 210
<< labels >>
flabel metal1 s 20 150 55 190 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 92 220
string MASKHINTS_NSDM -10 -10 92 60
<< end >>
