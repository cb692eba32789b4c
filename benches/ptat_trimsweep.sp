* PTAT trim law over all 32 codes
.include client.sp
.include ../cells/bias_core.sp
.include ../cells/ptat_core.sp

.param code=0 core_code=18

vdd vdd 0 {vdd}

* constant-gm core, its reference and one output on its client
xcore vdd 0 pg pg ns 0 ct0 ct1 ct2 ct3 ct4 bias_core
xdist vdd 0 pg vbn vbc dist
rct0 ct0 sct0 1k
vct0 sct0 0 {vdd*(floor(core_code/1)-2*floor(core_code/2))}
rct1 ct1 sct1 1k
vct1 sct1 0 {vdd*(floor(core_code/2)-2*floor(core_code/4))}
rct2 ct2 sct2 1k
vct2 sct2 0 {vdd*(floor(core_code/4)-2*floor(core_code/8))}
rct3 ct3 sct3 1k
vct3 sct3 0 {vdd*(floor(core_code/8)-2*floor(core_code/16))}
rct4 ct4 sct4 1k
vct4 sct4 0 {vdd*(floor(core_code/16)-2*floor(core_code/32))}
ren en 0 1k
ren_b en_bd en_b 1k
ven_b en_bd 0 {vdd}
vpad pad 0 0.8
xsink vdd 0 vbn vbc en en_b out pad sink
vm out cl 0
xcl cl vdd client

* PTAT core, its reference and both outputs on their clients
xptat vdd 0 pgp pt0 pt1 pt2 pt3 pt4 ptat_core
xdistp vdd 0 pgp pg vbnp vbcp distp
rpt0 pt0 spt0 1k
vpt0 spt0 0 {vdd*(floor(code/1)-2*floor(code/2))}
rpt1 pt1 spt1 1k
vpt1 spt1 0 {vdd*(floor(code/2)-2*floor(code/4))}
rpt2 pt2 spt2 1k
vpt2 spt2 0 {vdd*(floor(code/4)-2*floor(code/8))}
rpt3 pt3 spt3 1k
vpt3 spt3 0 {vdd*(floor(code/8)-2*floor(code/16))}
rpt4 pt4 spt4 1k
vpt4 spt4 0 {vdd*(floor(code/16)-2*floor(code/32))}
xsinkp0 vdd 0 vbnp vbcp en en_b outp0 pad sink
xsinkp1 vdd 0 vbnp vbcp en en_b outp1 pad sink
vmp0 outp0 clp0 0
vmp1 outp1 clp1 0
xclp0 clp0 vdd client
xclp1 clp1 vdd client

* Start both cores near their operating points
.nodeset v(pg)={vdd-0.85} v(xcore.na)=0.82 v(xcore.nb)=0.82
.nodeset v(pgp)={vdd-0.75} v(xptat.xgen.ea)=0.68 v(xptat.xgen.eb)=0.68 v(xptat.xgen.nd)=0.7

.control
save i(vm) i(vmp0) i(vmp1) v(xptat.xgen.ea)
let target = 10
let best_error = 1e9

* Find the code that trims the constant-gm output
let core = 0
while core < 32
  alterparam core_code = $&core
  reset
  op
  let reading = -1e6*i(vm)
  set reading = "$&reading"
  setplot const
  let error = abs($reading - target)
  if error < best_error
    let core_best = core
    let best_error = error
  end
  let core = core + 1
end
alterparam core_code = $&core_best
echo "core_code = $&core_best"

* Sweep the PTAT code
let step_min = 100
let step_max = -100
let prev = 0
let code = 0
while code < 32
  alterparam code = $&code
  reset
  op
  let emitter = v(xptat.xgen.ea)
  let value = -i(vmp0)
  let other = -i(vmp1)
  set emitter = "$&emitter"
  set reading = "$&value"
  set other = "$&other"
  setplot const
  if $emitter lt 0.3
    echo "ptat_trimsweep: the PTAT core is off at code $&code"
    quit 1
  end
  let value = $reading
  let other = $other
  if value le 0
    echo "ptat_trimsweep: no output current at code $&code"
    quit 1
  end
  let ua = value*1e6
  let other_ua = other*1e6
  echo "code $&code output $&ua uA, second output $&other_ua uA"

  * Keep the end points and the extreme steps
  if code eq 0
    let i_code0_ua = ua
  end
  if code eq 16
    let i_code16_ua = ua
  end
  if code eq 31
    let i_code31_ua = ua
  end
  if code gt 0
    let step = 100*(value/prev - 1)
    if step lt step_min
      let step_min = step
    end
    if step gt step_max
      let step_max = step
    end
  end
  let prev = value
  let code = code + 1
end

* Report how far 10 uA lies inside the code range
let span_margin = 10*(10 - i_code0_ua)
if 10*(i_code31_ua - 10) lt span_margin
  let span_margin = 10*(i_code31_ua - 10)
end
echo "i_code0_ua = $&i_code0_ua"
echo "i_code16_ua = $&i_code16_ua"
echo "i_code31_ua = $&i_code31_ua"
echo "step_min_pct = $&step_min"
echo "step_max_pct = $&step_max"
echo "span_margin_pct = $&span_margin"
.endc
.end
