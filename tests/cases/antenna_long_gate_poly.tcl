# Deliberate antenna violation for the antenna check's own test: a minimum nfet whose
# gate poly runs 200 um with no diffusion on its net, far past the kit's poly ratio of 50.
load antenna_long_gate_poly -silent
box values 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__nfet_01v8 m1 w 1 l 0.15 nf 1
select clear
box values -0.25um 0.5um 0.25um 200um
paint poly
