* parameter that only the run defines
Vbias B 0 {bias}
Rbias B 0 1k

.control
set num_threads=1
op
let bias_seen = v(b)
echo "bias_seen = $&bias_seen"
.endc
.end
