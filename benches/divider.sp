divider trim law, fixed taps, tap tree resistance and FB settling

.param code=8
.param bit0={code - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)}
.param bit3={floor(code / 8)}

vdd vdd 0 {vdd}
vtrim0 trim0_drive 0 {vdd * bit0}
vtrim1 trim1_drive 0 {vdd * bit1}
vtrim2 trim2_drive 0 {vdd * bit2}
vtrim3 trim3_drive 0 {vdd * bit3}
rtrim0 trim0_drive trim0 10k
rtrim1 trim1_drive trim1 10k
rtrim2 trim2_drive trim2 10k
rtrim3 trim3_drive trim3 10k

* run copy: TOP at 2.5 V behind 1 kohm, stepped to 2.6 V for the settling run
vtop drive 0 pwl(0 2.5 200n 2.5 201n 2.6)
rtop drive top 1k
xdut top 0 vdd trim0 trim1 trim2 trim3 fb tap96 tap92 divider
ifb fb 0 0

* hold copy: TOP at VDD, where the taps sit lowest
rhold vdd top_hold 1k
xhold top_hold 0 vdd trim0 trim1 trim2 trim3 fb_hold tap96_hold tap92_hold divider
ifb_hold fb_hold 0 0

* the kit resistor's voltage law diverges from a zero start, so the solver starts from the ideal string
.nodeset v(top)=2.5 v(fb)=1.2 v(tap96)=1.25 v(tap92)=1.304
.nodeset v(xdut.t0)=1.2605 v(xdut.t1)=1.2526 v(xdut.t2)=1.2448 v(xdut.t3)=1.2371 v(xdut.t4)=1.2295 v(xdut.t5)=1.2220 v(xdut.t6)=1.2146 v(xdut.t7)=1.2072 v(xdut.t8)=1.2000 v(xdut.t9)=1.1928 v(xdut.t10)=1.1858 v(xdut.t11)=1.1788 v(xdut.t12)=1.1719 v(xdut.t13)=1.1650 v(xdut.t14)=1.1583 v(xdut.t15)=1.1516
.nodeset v(top_hold)={vdd} v(fb_hold)={0.48 * vdd} v(tap96_hold)={0.5 * vdd} v(tap92_hold)={0.5217 * vdd}
.nodeset v(xhold.t0)={0.50420 * vdd} v(xhold.t1)={0.50104 * vdd} v(xhold.t2)={0.49793 * vdd} v(xhold.t3)={0.49485 * vdd} v(xhold.t4)={0.49180 * vdd} v(xhold.t5)={0.48880 * vdd} v(xhold.t6)={0.48583 * vdd} v(xhold.t7)={0.48290 * vdd} v(xhold.t8)={0.48000 * vdd} v(xhold.t9)={0.47714 * vdd} v(xhold.t10)={0.47431 * vdd} v(xhold.t11)={0.47151 * vdd} v(xhold.t12)={0.46875 * vdd} v(xhold.t13)={0.46602 * vdd} v(xhold.t14)={0.46332 * vdd} v(xhold.t15)={0.46065 * vdd}

* amplifier gate on FB, comparator tap switches on TAP96 and TAP92
xfb_load 0 fb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
+ sa=0 sb=0 sd=0 mult=1 m=1
xtap96_load 0 tap96 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
+ sa=0 sb=0 sd=0 mult=1 m=1
xtap92_load 0 tap92 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
+ sa=0 sb=0 sd=0 mult=1 m=1
xhold_load 0 fb_hold 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
+ sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1

* trim law and tree resistance, where 10 nA drawn from FB shows the source resistance
set step_worst = 0.6
set step_worst_code = 0
set monotonic = 1
set tree_run_kohm = 0
set tree_hold_kohm = 0
set vout_previous = 0
let code = 0
while code < 16
  alterparam code = $&code
  reset
  alter ifb dc = 0
  alter ifb_hold dc = 0
  op
  let ratio = v(fb) / v(top)
  let vout_pct = 100 * 0.48 / ratio
  let string_ohm = v(top) / (-vtop#branch)
  echo "ratio_$&code = $&ratio"
  set ratio = "$&ratio"
  let ratio_hold = v(fb_hold) / v(top_hold)
  set ratio_hold = "$&ratio_hold"
  set string_ohm = "$&string_ohm"
  set fb_open = "$&v(fb)"
  set fb_hold_open = "$&v(fb_hold)"
  set vout_pct = "$&vout_pct"
  if code = 8
    let tap96_ratio = v(tap96) / v(top)
    let tap92_ratio = v(tap92) / v(top)
    let string_mohm = string_ohm * 1e-6
    set tap96_ratio = "$&tap96_ratio"
    set tap92_ratio = "$&tap92_ratio"
    set string_mohm = "$&string_mohm"
  end
  alter ifb dc = 10n
  alter ifb_hold dc = 10n
  op
  let tree = (($fb_open - v(fb)) / 1e-8 - $ratio * (1 - $ratio) * $string_ohm) / 1e3
  let tree_hold = (($fb_hold_open - v(fb_hold)) / 1e-8 - $ratio_hold * (1 - $ratio_hold) * $string_ohm) / 1e3
  if tree > $tree_run_kohm
    set tree_run_kohm = "$&tree"
  end
  if tree_hold > $tree_hold_kohm
    set tree_hold_kohm = "$&tree_hold"
  end
  if code > 0
    let step = $vout_pct - $vout_previous
    if abs(step - 0.6) > abs($step_worst - 0.6)
      set step_worst = "$&step"
      set step_worst_code = "$&code"
    end
    if step <= 0
      set monotonic = 0
    end
  end
  set vout_previous = "$vout_pct"
  let code = code + 1
end
let step_error_pct = abs($step_worst - 0.6)
echo "step_worst_pct = $step_worst"
echo "step_worst_code = $step_worst_code"
echo "step_error_pct = $&step_error_pct"
echo "monotonic = $monotonic"
echo "tap96_ratio = $tap96_ratio"
echo "tap92_ratio = $tap92_ratio"
echo "string_mohm = $string_mohm"
echo "tree_run_kohm = $tree_run_kohm"
echo "tree_hold_kohm = $tree_hold_kohm"

* settling to 1% after a 100 mV step of TOP, at both ends and the centre
alter ifb dc = 0
alter ifb_hold dc = 0
set fb_settle_ns = 0
foreach settle_code 0 8 15
  alterparam code = $settle_code
  reset
  save top fb
  tran 0.5n 1.2u
  let fb_final = v(fb)[length(v(fb)) - 1]
  let fb_start = v(fb)[0]
  let fb_error = abs(v(fb) - fb_final) / abs(fb_final - fb_start)
  meas tran settle_at when fb_error=0.01 cross=last
  let settle_ns = (settle_at - 201n) * 1e9
  echo "settle code $settle_code: $&settle_ns ns"
  if settle_ns > $fb_settle_ns
    set fb_settle_ns = "$&settle_ns"
  end
end
echo "fb_settle_ns = $fb_settle_ns"
.endc

.end
