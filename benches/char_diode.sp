* sable_char_diode: every DIODE pin reaches its diode
* Each pin is pulled 0.6 V below VGND through 10 kohm, so a pin that reaches a diode draws
* its forward current (0.1 uA at tt), and one that reaches none draws nothing.
Vvpwr vpwr 0 {vdd}
Vneg neg 0 -0.6
Xarr d0 d1 d2 d3 d4 d5 d6 d7 0 vpwr sable_char_diode
R0 d0 neg 10k
R1 d1 neg 10k
R2 d2 neg 10k
R3 d3 neg 10k
R4 d4 neg 10k
R5 d5 neg 10k
R6 d6 neg 10k
R7 d7 neg 10k
.control
op
let currents = vector(8)
let currents[0] = (v(d0) - v(neg)) / 10k
let currents[1] = (v(d1) - v(neg)) / 10k
let currents[2] = (v(d2) - v(neg)) / 10k
let currents[3] = (v(d3) - v(neg)) / 10k
let currents[4] = (v(d4) - v(neg)) / 10k
let currents[5] = (v(d5) - v(neg)) / 10k
let currents[6] = (v(d6) - v(neg)) / 10k
let currents[7] = (v(d7) - v(neg)) / 10k
let least = vecmin(currents)
let most = vecmax(currents)
echo "least_forward_a = $&least"
echo "most_forward_a = $&most"
.endc
.end
