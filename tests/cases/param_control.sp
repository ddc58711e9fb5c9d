* parameter order check, figures printed from a control block
.param vcm=1.5 bias=1
Vbias B 0 {bias}
Vcm CM 0 {vcm}
Rbias B 0 1k
Rcm CM 0 1k

.control
set num_threads=1
op
let bias_seen = v(b)
let vcm_seen = v(cm)
echo "bias_seen = $&bias_seen"
echo "vcm_seen = $&vcm_seen"
.endc
.end
