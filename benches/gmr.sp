* gm times R over temperature
.include client.sp
.include ../cells/bias_core.sp

.param code=16
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

vsup vdd 0 {vdd}

* trim pins through their drivers' resistance
etr0 tr0d 0 vdd 0 {bit0}
etr1 tr1d 0 vdd 0 {bit1}
etr2 tr2d 0 vdd 0 {bit2}
etr3 tr3d 0 vdd 0 {bit3}
etr4 tr4d 0 vdd 0 {bit4}
rtr0 tr0d t0 1k
rtr1 tr1d t1 1k
rtr2 tr2d t2 1k
rtr3 tr3d t3 1k
rtr4 tr4d t4 1k

* core, reference and one sink on its client
* The array's ground end is brought out through a meter, so R = V(ns)/I(rgnd).
xcore vdd 0 pg pg ns rgnd t0 t1 t2 t3 t4 bias_core
vrgnd rgnd 0 0
* Guide the operating point to the running state, because the plain solver
* falls back to a transient from the zero-current state.
.nodeset v(pg)={vdd-0.85} v(xcore.na)=0.82 v(xcore.nb)=0.82 v(ns)=0.12
xdist vdd 0 pg vbn vbc dist
ren en 0 1k
ren_b en_bd en_b 1k
ven_b en_bd 0 {vdd}
vpad pad 0 0.8
xsink vdd 0 vbn vbc en en_b out pad sink
vm out client 0
xcl client vdd client

* unit nfet fed through a PMOS mirror of the client
xcopy unit client vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit unit unit 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
save i(vm) i(vrgnd) v(ns) @m.xunit.msky130_fd_pr__nfet_01v8[gm]
let target = 10
let code = 0
let best = 0
let best_error = 1e9
let error = 0

* find the code that trims the corner at 27 C
while code < 32
  alterparam code = $&code
  reset
  dc temp 27 27 1
  let const.error = abs(-1e6*mean(i(vm)) - target)
  if error < best_error
    let const.best = code
    let const.best_error = error
  end
  let const.code = code + 1
end
echo trimmed_code = $&best

* sweep the temperature at that code
alterparam code = $&best
reset
dc temp 0 110 1
let gmr = @m.xunit.msky130_fd_pr__nfet_01v8[gm]*v(ns)/i(vrgnd)
let drift = 100*abs(gmr/gmr[27] - 1)
let gmr_27 = gmr[27]
let gmr_0 = gmr[0]
let gmr_110 = gmr[110]
let iout_0 = -1e6*i(vm)[0]
let iout_27 = -1e6*i(vm)[27]
let iout_110 = -1e6*i(vm)[110]
let core_r_27 = v(ns)[27]/i(vrgnd)[27]
echo gmr_0 = $&gmr_0
echo gmr_27 = $&gmr_27
echo gmr_110 = $&gmr_110
echo iout_0_ua = $&iout_0
echo iout_27_ua = $&iout_27
echo iout_110_ua = $&iout_110
echo core_r_27 = $&core_r_27
let drift_pct = vecmax(drift)
echo drift_pct = $&drift_pct

* List the curves in 10 C steps for the datasheet
let temp_step = 0
while temp_step le 110
  let gmr_step = gmr[temp_step]
  let iout_step = -1e6*i(vm)[temp_step]
  echo "temperature $&temp_step C gmr $&gmr_step output $&iout_step uA"
  let temp_step = temp_step + 10
end
.endc
.end
