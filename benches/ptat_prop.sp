* PTAT output over temperature at its trimmed code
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

* Find the code that trims the constant-gm output at 27 C
let best_error = 1e9
let core = 0
while core < 32
  alterparam core_code = $&core
  reset
  dc temp 27 27 1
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

* Find the PTAT code that trims the output at 27 C
let best_error = 1e9
let code = 0
while code < 32
  alterparam code = $&code
  reset
  dc temp 27 27 1
  let reading = -1e6*i(vmp0)
  set reading = "$&reading"
  setplot const
  let error = abs($reading - target)
  if error < best_error
    let code_best = code
    let best_error = error
  end
  let code = code + 1
end
alterparam code = $&code_best
echo "trimmed_code = $&code_best"

* Sweep the temperature at both codes
reset
dc temp 0 110 1
let emitter = vecmin(v(xptat.xgen.ea))
if emitter lt 0.3
  echo "ptat_prop: the PTAT core is off in the sweep"
  quit 1
end
let output = -i(vmp0)
if vecmin(output) le 0
  echo "ptat_prop: no output current in the sweep"
  quit 1
end
let kelvin = (vector(111) + 273.15)/300.15
let ratio = output/output[27]/kelvin
let departure = 100*abs(ratio - 1)
let prop_pct = vecmax(departure)
let iout_0_ua = 1e6*output[0]
let iout_27_ua = 1e6*output[27]
let iout_110_ua = 1e6*output[110]
let departure_0_pct = 100*(ratio[0] - 1)
let departure_110_pct = 100*(ratio[110] - 1)
echo "iout_0_ua = $&iout_0_ua"
echo "iout_27_ua = $&iout_27_ua"
echo "iout_110_ua = $&iout_110_ua"
echo "departure_0_pct = $&departure_0_pct"
echo "departure_110_pct = $&departure_110_pct"
echo "prop_pct = $&prop_pct"

* List the departure in 10 C steps
let step = 0
while step le 110
  let signed = 100*(ratio[step] - 1)
  echo "temperature $&step C departure $&signed %"
  let step = step + 10
end
.endc
.end
