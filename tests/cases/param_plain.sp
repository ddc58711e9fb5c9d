* parameter order check, figures from .meas without a control block
.param bias=1
Vbias B 0 {bias}
Rbias B 0 1k
Vstep S 0 0

* Batch mode prints its run statistics ("Stack = 0 bytes.") without a
* control block, and the runner would read them as figures. One thread
* comes from the runner's OMP_NUM_THREADS=1.
.options noacct
.dc Vstep 0 1 1
.meas dc bias_seen max v(b)
.end
