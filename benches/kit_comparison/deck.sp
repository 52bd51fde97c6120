* SABLE cell beside its kit counterpart

* The run folder holds the corner's models and the sign-off's simulator options.
.include models.spice
.include options.spice

* The runner writes pair.spice: the corner's temperature and vdd, both extracted netlists,
* and the subcircuits sable_side and kit_side, which wire each cell's ports in the bench's
* order. A cell of fewer than three inputs leaves the last ones open.
.include pair.spice

* SABLE cell with its own supplies, inputs, load and output probe
xs s_i1 s_i2 s_i3 s_y s_vpwr s_vgnd s_vpb s_vnb sable_side
vs_vpwr s_vpwr 0 {vdd}
vs_vgnd s_vgnd 0 0
vs_vpb s_vpb 0 {vdd}
vs_vnb s_vnb 0 0
vs_i1 s_i1 0 pwl(0 0 1 0)
vs_i2 s_i2 0 pwl(0 0 1 0)
vs_i3 s_i3 0 pwl(0 0 1 0)
cs_y s_y 0 1f
* The probe carries no current but in the AC run, where it reads the output's admittance.
is_y 0 s_y dc 0 ac 1

* Kit cell with its own supplies, inputs, load and output probe
xk k_i1 k_i2 k_i3 k_y k_vpwr k_vgnd k_vpb k_vnb kit_side
vk_vpwr k_vpwr 0 {vdd}
vk_vgnd k_vgnd 0 0
vk_vpb k_vpb 0 {vdd}
vk_vnb k_vnb 0 0
vk_i1 k_i1 0 pwl(0 0 1 0)
vk_i2 k_i2 0 pwl(0 0 1 0)
vk_i3 k_i3 0 pwl(0 0 1 0)
ck_y k_y 0 1f
ik_y 0 k_y dc 0 ac 1

* The runner writes steps.spice: the control block that sets both loads before the first
* analysis, drives the inputs of both cells alike, and runs the operating points, the AC
* runs and the transients.
.include steps.spice
.end
