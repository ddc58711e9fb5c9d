* gm/ID and gds/ID sweep of nfet_g5v0d10v5 and pfet_g5v0d10v5, corner @CORNER@
.lib @MODELS@ @CORNER@
.param lval=@LENGTH@ wval=@WIDTH@

* shared gate and drain, source and body at 0
Vg g 0 0
Vd d 0 0
XN d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 L={lval} W={wval} nf=1

* pfet gate and drain mirrored below ground
Egp gp 0 g 0 -1
Edp dp 0 d 0 -1
XP dp gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 L={lval} W={wval} nf=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
version -s

* reset applies the new width and length and picks their model bins
* without loading the model file again
foreach w @WIDTHS@
  alterparam wval=$w
  foreach l @LENGTHS@
    alterparam lval=$l
    reset
    echo elk bins w $w l $l
    showmod m.xn.msky130_fd_pr__nfet_g5v0d10v5 : lmin lmax wmin wmax
    showmod m.xp.msky130_fd_pr__pfet_g5v0d10v5 : lmin lmax wmin wmax
    foreach t @TEMPERATURES@
      option temp=$t
      save v(g) v(d)
+ @m.xn.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xn.msky130_fd_pr__nfet_g5v0d10v5[gm]
+ @m.xn.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xn.msky130_fd_pr__nfet_g5v0d10v5[cgg]
+ @m.xn.msky130_fd_pr__nfet_g5v0d10v5[cgs] @m.xn.msky130_fd_pr__nfet_g5v0d10v5[cgd]
+ @m.xn.msky130_fd_pr__nfet_g5v0d10v5[cdd]
+ @m.xp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xp.msky130_fd_pr__pfet_g5v0d10v5[gm]
+ @m.xp.msky130_fd_pr__pfet_g5v0d10v5[gds] @m.xp.msky130_fd_pr__pfet_g5v0d10v5[cgg]
+ @m.xp.msky130_fd_pr__pfet_g5v0d10v5[cgs] @m.xp.msky130_fd_pr__pfet_g5v0d10v5[cgd]
+ @m.xp.msky130_fd_pr__pfet_g5v0d10v5[cdd]
      dc Vg 0 @VSTOP@ @VGSSTEP@ Vd 0 @VSTOP@ @VDSSTEP@

* braces end the variable names, which would otherwise run on through '-' and '.'
      wrdata sweep-w{$w}-l{$l}-t{$t}.txt v(g) v(d)
+ @m.xn.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xn.msky130_fd_pr__nfet_g5v0d10v5[gm]
+ @m.xn.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xn.msky130_fd_pr__nfet_g5v0d10v5[cgg]
+ @m.xn.msky130_fd_pr__nfet_g5v0d10v5[cgs] @m.xn.msky130_fd_pr__nfet_g5v0d10v5[cgd]
+ @m.xn.msky130_fd_pr__nfet_g5v0d10v5[cdd]
+ @m.xp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xp.msky130_fd_pr__pfet_g5v0d10v5[gm]
+ @m.xp.msky130_fd_pr__pfet_g5v0d10v5[gds] @m.xp.msky130_fd_pr__pfet_g5v0d10v5[cgg]
+ @m.xp.msky130_fd_pr__pfet_g5v0d10v5[cgs] @m.xp.msky130_fd_pr__pfet_g5v0d10v5[cgd]
+ @m.xp.msky130_fd_pr__pfet_g5v0d10v5[cdd]
      destroy all
    end
  end
end
echo elk sweep complete
.endc
.end
