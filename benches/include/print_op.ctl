*ng_script
* Operating points of the design review's headroom findings, from the present op plot
let in_sig_v = v(in_sig)
let m1_gate_v = v(xdut.xcore.gate_sig)
let rb_drop_v = v(vdd) - v(xdut.xcore.gate_sig)
let out_sig_v = v(xdut.out_sig)
let out_cm_v = 0.5 * (v(outp) + v(outn))
let next_tail_v = v(xdut.xlai.tail_sig)
echo "in_sig_v = $&in_sig_v"
echo "m1_gate_v = $&m1_gate_v"
echo "rb_drop_v = $&rb_drop_v"
echo "out_sig_v = $&out_sig_v"
echo "out_cm_v = $&out_cm_v"
echo "next_tail_v = $&next_tail_v"
