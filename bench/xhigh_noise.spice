* res_xhigh_po thermal noise in .noise, against res_high_po and an ideal resistor

* 250 kOhm of each, driven by a current source whose noise is read as input noise
Vbias_x bias_x 0 0
Xrx node_x bias_x 0 sky130_fd_pr__res_xhigh_po_1p41 l=168.5
Vbias_h bias_h 0 0
Xrh node_h bias_h 0 sky130_fd_pr__res_high_po_1p41 l=1085
Rideal node_i 0 250k

Ix 0 node_x DC 0 AC 1
Ih 0 node_h DC 0 AC 1
Ii 0 node_i DC 0 AC 1

.control
.options sparse num_threads=1
op
noise v(node_x) Ix dec 5 100 1k
noise v(node_h) Ih dec 5 100 1k
noise v(node_i) Ii dec 5 100 1k
let nx = 1e9*noise1.onoise_spectrum[0]
let nh = 1e9*noise3.onoise_spectrum[0]
let ni = 1e9*noise5.onoise_spectrum[0]
echo "xhigh_nv = $&nx"
echo "high_nv = $&nh"
echo "ideal_nv = $&ni"
.endc
.end
