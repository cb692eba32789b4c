* OTA loop gain by double injection
.include ../cells/bias_core.sp

vdd vdd 0 {vdd}

* Start every core near its operating point
* The zero-current state is a valid operating point too, and gmin stepping
* can land in it, so the solver is steered towards the running state.
.nodeset v(pgv0)={vdd-0.85} v(pgi0)={vdd-0.85} v(pgv31)={vdd-0.9} v(pgi31)={vdd-0.9}
.nodeset v(oav0)={vdd-0.85} v(oai0)={vdd-0.85} v(oav31)={vdd-0.9} v(oai31)={vdd-0.9}
.nodeset v(xv0.na)=0.8 v(xi0.na)=0.8 v(xv31.na)=0.85 v(xi31.na)=0.85
.nodeset v(xv0.nb)=0.8 v(xi0.nb)=0.8 v(xv31.nb)=0.85 v(xi31.nb)=0.85

* Code 0, voltage injection
xv0 vdd 0 oav0 pgv0 nsv0 rgv0 tv00 tv01 tv02 tv03 tv04 bias_core
xdv0 vdd 0 pgv0 vbnv0 vbcv0 dist
vrgv0 rgv0 0 0
vinjv0 pgv0 oav0 dc 0 ac 1
rtv00 tv00 sv00 1k
vtv00 sv00 0 {vdd*(floor(0/1)-2*floor(0/2))}
rtv01 tv01 sv01 1k
vtv01 sv01 0 {vdd*(floor(0/2)-2*floor(0/4))}
rtv02 tv02 sv02 1k
vtv02 sv02 0 {vdd*(floor(0/4)-2*floor(0/8))}
rtv03 tv03 sv03 1k
vtv03 sv03 0 {vdd*(floor(0/8)-2*floor(0/16))}
rtv04 tv04 sv04 1k
vtv04 sv04 0 {vdd*(floor(0/16)-2*floor(0/32))}

* Code 0, current injection
xi0 vdd 0 oai0 pgi0 nsi0 rgi0 ti00 ti01 ti02 ti03 ti04 bias_core
xdi0 vdd 0 pgi0 vbni0 vbci0 dist
vrgi0 rgi0 0 0
vinji0 pgi0 oai0 dc 0
iinji0 0 pgi0 dc 0 ac 1
rti00 ti00 si00 1k
vti00 si00 0 {vdd*(floor(0/1)-2*floor(0/2))}
rti01 ti01 si01 1k
vti01 si01 0 {vdd*(floor(0/2)-2*floor(0/4))}
rti02 ti02 si02 1k
vti02 si02 0 {vdd*(floor(0/4)-2*floor(0/8))}
rti03 ti03 si03 1k
vti03 si03 0 {vdd*(floor(0/8)-2*floor(0/16))}
rti04 ti04 si04 1k
vti04 si04 0 {vdd*(floor(0/16)-2*floor(0/32))}

* Code 31, voltage injection
xv31 vdd 0 oav31 pgv31 nsv31 rgv31 tv310 tv311 tv312 tv313 tv314 bias_core
xdv31 vdd 0 pgv31 vbnv31 vbcv31 dist
vrgv31 rgv31 0 0
vinjv31 pgv31 oav31 dc 0 ac 1
rtv310 tv310 sv310 1k
vtv310 sv310 0 {vdd*(floor(31/1)-2*floor(31/2))}
rtv311 tv311 sv311 1k
vtv311 sv311 0 {vdd*(floor(31/2)-2*floor(31/4))}
rtv312 tv312 sv312 1k
vtv312 sv312 0 {vdd*(floor(31/4)-2*floor(31/8))}
rtv313 tv313 sv313 1k
vtv313 sv313 0 {vdd*(floor(31/8)-2*floor(31/16))}
rtv314 tv314 sv314 1k
vtv314 sv314 0 {vdd*(floor(31/16)-2*floor(31/32))}

* Code 31, current injection
xi31 vdd 0 oai31 pgi31 nsi31 rgi31 ti310 ti311 ti312 ti313 ti314 bias_core
xdi31 vdd 0 pgi31 vbni31 vbci31 dist
vrgi31 rgi31 0 0
vinji31 pgi31 oai31 dc 0
iinji31 0 pgi31 dc 0 ac 1
rti310 ti310 si310 1k
vti310 si310 0 {vdd*(floor(31/1)-2*floor(31/2))}
rti311 ti311 si311 1k
vti311 si311 0 {vdd*(floor(31/2)-2*floor(31/4))}
rti312 ti312 si312 1k
vti312 si312 0 {vdd*(floor(31/4)-2*floor(31/8))}
rti313 ti313 si313 1k
vti313 si313 0 {vdd*(floor(31/8)-2*floor(31/16))}
rti314 ti314 si314 1k
vti314 si314 0 {vdd*(floor(31/16)-2*floor(31/32))}

.control
save v(oav0) v(pgv0) v(oav31) v(pgv31) vinji0#branch vinji31#branch vrgv0#branch vrgi0#branch vrgv31#branch vrgi31#branch

* Check that every core runs before the loop is linearized
op
foreach core v0 i0 v31 i31
  let branch = i(vrg$core)*1e6
  echo "core $core branch current $&branch uA"
  if branch lt 2
    echo "loop: core $core is not running"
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
    echo "loop: no unity-gain crossing at code $code"
    quit 1
  end
  meas ac phase_ugf find phase at=ugf
  meas ac gain_dc find gain at=0.01
  meas ac phase_dc find phase at=0.01

  * Refuse a loop that is positive at dc, whatever its phase at crossover
  let turns = floor((phase_dc + 180)/360)
  if abs(phase_dc - 360*turns) > 90
    echo "loop: positive feedback at dc at code $code"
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
