withy-boost logic rail loop: broken at FB through 1 MH and 1 F, four loads, each rail on its own bias cell
.include build/spice/bias.spice
.include build/spice/logicrail_loop.spice

vsupply VDD 0 {vdd}
vground VSS 0 0
vreference vref_source 0 {vref}
rreference vref_source VREF 100
vpd pd_source 0 0
rpd pd_source PD 10k
vinject inject 0 dc 0 ac 1

* one bias cell for each rail, with the ea's branch in its diode load
xbias0 VDD VSS PD EA0 IBN0 OK0 bias
xbias1 VDD VSS PD EA1 IBN1 OK1 bias
xbias2 VDD VSS PD EA2 IBN2 OK2 bias
xbias3 VDD VSS PD EA3 IBN3 OK3 bias
xea0 EA0 EA0 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xea1 EA1 EA1 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xea2 EA2 EA2 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xea3 EA3 EA3 VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* loads: the divider alone, then 2, 10 and 30 uA
xrail0 VDD VSS VREF IBN0 PD OK0 VL0 OK0_VL FB0 AMP0 logicrail_loop
xrail1 VDD VSS VREF IBN1 PD OK1 VL1 OK1_VL FB1 AMP1 logicrail_loop
xrail2 VDD VSS VREF IBN2 PD OK2 VL2 OK2_VL FB2 AMP2 logicrail_loop
xrail3 VDD VSS VREF IBN3 PD OK3 VL3 OK3_VL FB3 AMP3 logicrail_loop
iload1 VL1 VSS 2u
iload2 VL2 VSS 10u
iload3 VL3 VSS 30u

* loop broken at the input pair's gate
lbreak0 FB0 AMP0 1e6
lbreak1 FB1 AMP1 1e6
lbreak2 FB2 AMP2 1e6
lbreak3 FB3 AMP3 1e6
cinject0 AMP0 inject 1
cinject1 AMP1 inject 1
cinject2 AMP2 inject 1
cinject3 AMP3 inject 1

.control
set num_threads=1
op
print v(VL0) v(VL1) v(VL2) v(VL3) v(xrail0.ng) v(xrail3.ng) i(vsupply) v(IBN0) v(OK0)
ac dec 40 100 100meg
foreach k 0 1 2 3
  let gain = -v(FB$k) / v(AMP$k)
  let magnitude = db(gain)
  let phase = 180 / pi * cph(gain)
  meas ac dc_db find magnitude at=100
  meas ac crossover when magnitude=0 fall=1
  meas ac phase_at find phase at=crossover
  let margin = 180 + phase_at
  let crossover_khz = crossover / 1e3
  echo "gain_db_load$k = $&dc_db"
  echo "fc_khz_load$k = $&crossover_khz"
  echo "pm_deg_load$k = $&margin"
end
.endc
.end
