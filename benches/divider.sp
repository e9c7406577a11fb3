divider trim law and FB settling

.param code=8

vtop drive 0 pwl(0 2.5 200n 2.5 201n 2.6)
rtop drive top 1k

vsel0 sel0_drive 0 {vdd*(code==0)}
vsel1 sel1_drive 0 {vdd*(code==1)}
vsel2 sel2_drive 0 {vdd*(code==2)}
vsel3 sel3_drive 0 {vdd*(code==3)}
vsel4 sel4_drive 0 {vdd*(code==4)}
vsel5 sel5_drive 0 {vdd*(code==5)}
vsel6 sel6_drive 0 {vdd*(code==6)}
vsel7 sel7_drive 0 {vdd*(code==7)}
vsel8 sel8_drive 0 {vdd*(code==8)}
vsel9 sel9_drive 0 {vdd*(code==9)}
vsel10 sel10_drive 0 {vdd*(code==10)}
vsel11 sel11_drive 0 {vdd*(code==11)}
vsel12 sel12_drive 0 {vdd*(code==12)}
vsel13 sel13_drive 0 {vdd*(code==13)}
vsel14 sel14_drive 0 {vdd*(code==14)}
vsel15 sel15_drive 0 {vdd*(code==15)}
rsel0 sel0_drive sel0 10k
rsel1 sel1_drive sel1 10k
rsel2 sel2_drive sel2 10k
rsel3 sel3_drive sel3 10k
rsel4 sel4_drive sel4 10k
rsel5 sel5_drive sel5 10k
rsel6 sel6_drive sel6 10k
rsel7 sel7_drive sel7 10k
rsel8 sel8_drive sel8 10k
rsel9 sel9_drive sel9 10k
rsel10 sel10_drive sel10 10k
rsel11 sel11_drive sel11 10k
rsel12 sel12_drive sel12 10k
rsel13 sel13_drive sel13 10k
rsel14 sel14_drive sel14 10k
rsel15 sel15_drive sel15 10k

xdut top 0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ fb tap96 tap92 divider

* one gate of the amplifier's input pair, and the comparator's tap switches
xfb_load 0 fb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
+ sa=0 sb=0 sd=0 mult=1 m=1
xtap96_load 0 tap96 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
+ sa=0 sb=0 sd=0 mult=1 m=1
xtap92_load 0 tap92 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
+ sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save top fb

* trim law, one operating point a code
let code = 0
set step_min = 1e9
set step_max = -1e9
set monotonic = 1
while code < 16
  alterparam code = $&code
  reset
  op
  let vout_pct = 100 * 1.2 * v(top) / v(fb) / 2.5
  echo "code $&code: top $&v(top) V, fb $&v(fb) V, vout $&vout_pct %"
  if code = 8
    let beta = v(fb) / v(top)
    set beta8 = "$&beta"
  end
  if code > 0
    let step = vout_pct - $previous
    if step < $step_min
      set step_min = "$&step"
    end
    if step > $step_max
      set step_max = "$&step"
    end
    if step <= 0
      set monotonic = 0
    end
  end
  set previous = "$&vout_pct"
  let code = code + 1
end
echo "step_min_pct = $step_min"
echo "step_max_pct = $step_max"
echo "monotonic = $monotonic"
echo "beta8 = $beta8"

* settling after a 100 mV step of TOP at code 8
alterparam code = 8
reset
tran 0.5n 1.2u
let fb_final = v(fb)[length(v(fb)) - 1]
let fb_start = v(fb)[0]
let fb_error = abs(v(fb) - fb_final) / abs(fb_final - fb_start)
meas tran settle_at when fb_error=0.01 cross=last
let fb_settle = (settle_at - 201n) * 1e9
echo "fb_settle_ns = $&fb_settle"
.endc

.end
