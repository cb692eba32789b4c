* PTAT loop gain by double injection
.include client.sp
.include ../cells/bias_core.sp
.include ../cells/ptat_core.sp

vdd vdd 0 {vdd}

* constant-gm core at code 18 for the distp share
xcore vdd 0 pg pg ns 0 ct0 ct1 ct2 ct3 ct4 bias_core
xdist vdd 0 pg vbn vbc dist
rct0 ct0 0 1k
rct1 ct1 vdd 1k
rct2 ct2 0 1k
rct3 ct3 0 1k
rct4 ct4 vdd 1k

* Start every core near its operating point
* The zero-current state is a valid operating point of both loops, so the
* solver is steered towards the running state.
.nodeset v(pg)={vdd-0.85} v(xcore.na)=0.82 v(xcore.nb)=0.82
.nodeset v(pgv0)={vdd-0.75} v(oav0)={vdd-0.75} v(pgi0)={vdd-0.75} v(oai0)={vdd-0.75}
.nodeset v(pgv31)={vdd-0.8} v(oav31)={vdd-0.8} v(pgi31)={vdd-0.8} v(oai31)={vdd-0.8}
.nodeset v(xv0.ea)=0.68 v(xi0.ea)=0.68 v(xv31.ea)=0.7 v(xi31.ea)=0.7
.nodeset v(xv0.eb)=0.68 v(xi0.eb)=0.68 v(xv31.eb)=0.7 v(xi31.eb)=0.7
.nodeset v(xv0.nd)=0.7 v(xi0.nd)=0.7 v(xv31.nd)=0.7 v(xi31.nd)=0.7

* Code 0, voltage injection
xv0 vdd 0 oav0 pgv0 tv0 tv0 tv0 tv0 tv0 ptat_gen
vinjv0 pgv0 oav0 dc 0 ac 1
rtv0 tv0 0 1k
xdv0 vdd 0 pgv0 pg vbnv0 vbcv0 distp

* Code 0, current injection
xi0 vdd 0 oai0 pgi0 ti0 ti0 ti0 ti0 ti0 ptat_gen
vinji0 pgi0 oai0 dc 0
iinji0 0 pgi0 dc 0 ac 1
rti0 ti0 0 1k
xdi0 vdd 0 pgi0 pg vbni0 vbci0 distp

* Code 31, voltage injection
xv31 vdd 0 oav31 pgv31 tv31 tv31 tv31 tv31 tv31 ptat_gen
vinjv31 pgv31 oav31 dc 0 ac 1
rtv31 tv31 vdd 1k
xdv31 vdd 0 pgv31 pg vbnv31 vbcv31 distp

* Code 31, current injection
xi31 vdd 0 oai31 pgi31 ti31 ti31 ti31 ti31 ti31 ptat_gen
vinji31 pgi31 oai31 dc 0
iinji31 0 pgi31 dc 0 ac 1
rti31 ti31 vdd 1k
xdi31 vdd 0 pgi31 pg vbni31 vbci31 distp

* one sink and its client on each reference
ren en 0 1k
ren_b en_bd en_b 1k
ven_b en_bd 0 {vdd}
vpad pad 0 0.8
xsv0 vdd 0 vbnv0 vbcv0 en en_b outv0 pad sink
xsi0 vdd 0 vbni0 vbci0 en en_b outi0 pad sink
xsv31 vdd 0 vbnv31 vbcv31 en en_b outv31 pad sink
xsi31 vdd 0 vbni31 vbci31 en en_b outi31 pad sink
xclv0 outv0 vdd client
xcli0 outi0 vdd client
xclv31 outv31 vdd client
xcli31 outi31 vdd client

.control
save v(oav0) v(pgv0) v(oav31) v(pgv31) vinji0#branch vinji31#branch
+ v(xv0.ea) v(xv0.eb) v(xi0.ea) v(xi0.eb) v(xv31.ea) v(xv31.eb) v(xi31.ea) v(xi31.eb)

* Check that every PTAT core runs before the loop is linearized
op
foreach core v0 i0 v31 i31
  let emitter = v(x{$core}.ea)
  let balance = 1e3*abs(v(x{$core}.ea) - v(x{$core}.eb))
  echo "core $core emitter $&emitter V, inputs $&balance mV apart"
  if emitter lt 0.3
    echo "ptat_loop: core $core is not running"
    quit 1
  end
  if balance gt 5
    echo "ptat_loop: core $core is not balanced"
    quit 1
  end
end

ac dec 40 0.01 1g

foreach code 0 31
  * Combine the two injections, T = (Tv Ti - 1)/(Tv + Ti + 2)
  let tv = -v(oav$code)/v(pgv$code)
  let iy = i(vinji$code)
  let ti = iy/(1 - iy)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let gain = mag(loop)
  let phase = cph(loop)*180/pi

  let ugf = 0
  meas ac ugf when gain=1 fall=1
  if ugf le 0
    echo "ptat_loop: no unity-gain crossing at code $code"
    quit 1
  end
  meas ac phase_ugf find phase at=ugf
  meas ac gain_dc find gain at=0.01
  meas ac phase_dc find phase at=0.01

  * Refuse a loop that is positive at dc, whatever its phase at crossover
  let turns = floor((phase_dc + 180)/360)
  if abs(phase_dc - 360*turns) > 90
    echo "ptat_loop: positive feedback at dc at code $code"
    quit 1
  end
  let pm = 180 + phase_ugf - 360*turns
  let ugf_mhz = ugf/1e6
  let gain_db = 20*log10(gain_dc)
  echo "code $code, dc loop gain $&gain_db dB"
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf_mhz"
end
.endc
.end
