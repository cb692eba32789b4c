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

* Solve an operating point every 5 C and at 27 C, last, at that code
* After a dc sweep a device parameter such as gm is a scalar, the value at
* the sweep's last point, so gm is read after an op at every temperature.
alterparam code = $&best
reset
setplot const
let temps = vector(24)*5
let temps[23] = 27
let count = length(temps)
let gm_t = vector(24)
let r_t = vector(24)
let iout_t = vector(24)
let k = 0
while k < count
  let temp_now = temps[k]
  option temp=$&temp_now
  op
  set gm_reading = "$&@m.xunit.msky130_fd_pr__nfet_01v8[gm]"
  let r_now = v(ns)/i(vrgnd)
  set r_reading = "$&r_now"
  let iout_now = -1e6*i(vm)
  set iout_reading = "$&iout_now"
  setplot const
  let gm_t[k] = $gm_reading
  let r_t[k] = $r_reading
  let iout_t[k] = $iout_reading
  let k = k + 1
end
let gm_27 = gm_t[23]
let core_r_27 = r_t[23]
let iout_27 = iout_t[23]

* Refuse a gm that does not move with temperature, since that is a stale read
if vecmin(gm_t) le 0 or vecmin(r_t) le 0 or vecmin(iout_t) le 0
  echo "gmr: a reading that is not positive"
  quit 1
end
if abs(gm_t[22]/gm_t[0] - 1) lt 1e-6
  echo "gmr: gm reads the same at 0 and 110 C"
  quit 1
end

let gmr = gm_t*r_t
let gmr_27 = gm_27*core_r_27
let drift = 100*abs(gmr/gmr_27 - 1)
let gmr_0 = gmr[0]
let gmr_110 = gmr[22]
let gm_0_us = 1e6*gm_t[0]
let gm_27_us = 1e6*gm_27
let gm_110_us = 1e6*gm_t[22]
let gmr_0_pct = 100*(gmr[0]/gmr_27 - 1)
let gmr_110_pct = 100*(gmr[22]/gmr_27 - 1)
let r_110_pct = 100*(r_t[22]/core_r_27 - 1)
let iout_0 = iout_t[0]
let iout_110 = iout_t[22]
echo gmr_0 = $&gmr_0
echo gmr_27 = $&gmr_27
echo gmr_110 = $&gmr_110
echo gm_0_us = $&gm_0_us
echo gm_27_us = $&gm_27_us
echo gm_110_us = $&gm_110_us
echo gmr_0_pct = $&gmr_0_pct
echo gmr_110_pct = $&gmr_110_pct
echo r_110_pct = $&r_110_pct
echo iout_0_ua = $&iout_0
echo iout_27_ua = $&iout_27
echo iout_110_ua = $&iout_110
echo core_r_27 = $&core_r_27
let drift_pct = vecmax(drift)
echo drift_pct = $&drift_pct

* List the curves in 10 C steps for the datasheet
let k = 0
while k < 23
  let temp_step = temps[k]
  let gmr_step = gmr[k]
  let iout_step = iout_t[k]
  echo "temperature $&temp_step C gmr $&gmr_step output $&iout_step uA"
  let k = k + 2
end
.endc
.end
