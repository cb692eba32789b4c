* Untrimmed PTAT current and OTA offset at code 16
.include ../client.sp
.include ../../cells/bias_core.sp
.include ../../cells/ptat_core.sp

.param code=16 core_code=18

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
save i(vm) i(vmp0) i(vmp1) v(xptat.xgen.ea) v(xptat.xgen.eb) @m.xptat.xgen.xmq2.msky130_fd_pr__pfet_01v8_lvt[id]
let target = 10

* Find the code that trims the constant-gm output
let best_error = 1e9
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
echo "core_code = $&core_best"

* Read the PTAT branch, both outputs and the OTA's inputs at code 16
alterparam core_code = $&core_best
reset
op
let emitter = v(xptat.xgen.ea)
if emitter lt 0.3
  echo "ptat_spread: the PTAT core is off"
  quit 1
end
let branch_ua = 1e6*@m.xptat.xgen.xmq2.msky130_fd_pr__pfet_01v8_lvt[id]
let output_ua = -1e6*i(vmp0)
let output_other_ua = -1e6*i(vmp1)
let offset_mv = 1e3*(v(xptat.xgen.ea) - v(xptat.xgen.eb))
let core_output_ua = -1e6*i(vm)
echo "core_output_ua = $&core_output_ua"
echo "branch_ua = $&branch_ua"
echo "output_ua = $&output_ua"
echo "output_other_ua = $&output_other_ua"
echo "offset_mv = $&offset_mv"
.endc
.end
