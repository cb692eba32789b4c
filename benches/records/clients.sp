* Output headroom into PMOS client diodes
.include ../client.sp
.include ../../cells/bias_top.sp

* supply ramp
vsup vdd 0 pwl(0 0 10u {vdd})

* trim code 16
vtrim0 trim0_in 0 0
vtrim1 trim1_in 0 0
vtrim2 trim2_in 0 0
vtrim3 trim3_in 0 0
vtrim4 trim4_in 0 pwl(0 0 10u {vdd})
rtrim0 trim0_in trim0 1k
rtrim1 trim1_in trim1 1k
rtrim2 trim2_in trim2 1k
rtrim3 trim3_in trim3 1k
rtrim4 trim4_in trim4 1k

* ptrim code 16
rptrim0 ptrim0 0 1k
rptrim1 ptrim1 0 1k
rptrim2 ptrim2 0 1k
rptrim3 ptrim3 0 1k
rptrim4 trim4_in ptrim4 1k

* normal mode
vlow low 0 0
rtest low test 1k
rsel0 low sel0 1k
rsel1 low sel1 1k
rsel2 low sel2 1k
rsel3 low sel3 1k

* idle tester line
vpad padf 0 0.8
rpad padf pad 100
cpad pad 0 2p

xdut vdd 0 trim0 trim1 trim2 trim3 trim4 ptrim0 ptrim1 ptrim2 ptrim3 ptrim4
+ test sel0 sel1 sel2 sel3 out0 out1 out2 out3 out4 out5 out6 out7 ptat0 ptat1 pad bias_top

* clients, each read in its supply leg
* Outputs 0 to 2 take long-channel pfet_01v8 diodes of L 0.15, 1 and 4 um,
* output 3 the bench client, output 4 an lvt diode of L 4 um, and output 5
* a fixed 1 V as the reference.
vcl0 vdd top0 0
xcl0 out0 out0 top0 top0 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcl1 vdd top1 0
xcl1 out1 out1 top1 top1 sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vcl2 vdd top2 0
xcl2 out2 out2 top2 top2 sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
vcl3 vdd top3 0
xcl3 out3 top3 client
vcl4 vdd top4 0
xcl4 out4 out4 top4 top4 sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
vref out5 0 1
xcl6 out6 vdd client
xcl7 out7 vdd client
xclp0 ptat0 vdd client
xclp1 ptat1 vdd client

.control
save vcl0#branch vcl1#branch vcl2#branch vcl3#branch vcl4#branch vref#branch
save out0 out1 out2 out3 out4
save xdut.xsink0.mirror xdut.xsink1.mirror xdut.xsink2.mirror xdut.xsink3.mirror xdut.xsink4.mirror
save xdut.xsink0.cascode xdut.xsink1.cascode xdut.xsink2.cascode xdut.xsink3.cascode xdut.xsink4.cascode
tran 0.1u 50u 0 0.2u

* average the reference once settled
let iref = -999
meas tran iref avg vref#branch from=40u to=50u
if iref = -999
  echo "clients: reference not measured"
  quit 1
end
let iref = -iref
echo "output client_v mirror_vds_v cascode_vds_v current_ua err_pct"
let vnode = -999
let vm = -999
let vc = -999
let ic = -999
meas tran vnode avg v(out0) from=40u to=50u
meas tran vm avg v(xdut.xsink0.mirror) from=40u to=50u
meas tran vc avg v(xdut.xsink0.cascode) from=40u to=50u
meas tran ic avg vcl0#branch from=40u to=50u
if vnode = -999 or vm = -999 or vc = -999 or ic = -999
  echo "clients: output 0 not measured"
  quit 1
end
let vc = vc - vm
let err = 100*(ic - iref)/iref
let ic = ic*1e6
echo "0 $&vnode $&vm $&vc $&ic $&err"
let vnode = -999
let vm = -999
let vc = -999
let ic = -999
meas tran vnode avg v(out1) from=40u to=50u
meas tran vm avg v(xdut.xsink1.mirror) from=40u to=50u
meas tran vc avg v(xdut.xsink1.cascode) from=40u to=50u
meas tran ic avg vcl1#branch from=40u to=50u
if vnode = -999 or vm = -999 or vc = -999 or ic = -999
  echo "clients: output 1 not measured"
  quit 1
end
let vc = vc - vm
let err = 100*(ic - iref)/iref
let ic = ic*1e6
echo "1 $&vnode $&vm $&vc $&ic $&err"
let vnode = -999
let vm = -999
let vc = -999
let ic = -999
meas tran vnode avg v(out2) from=40u to=50u
meas tran vm avg v(xdut.xsink2.mirror) from=40u to=50u
meas tran vc avg v(xdut.xsink2.cascode) from=40u to=50u
meas tran ic avg vcl2#branch from=40u to=50u
if vnode = -999 or vm = -999 or vc = -999 or ic = -999
  echo "clients: output 2 not measured"
  quit 1
end
let vc = vc - vm
let err = 100*(ic - iref)/iref
let ic = ic*1e6
echo "2 $&vnode $&vm $&vc $&ic $&err"
let vnode = -999
let vm = -999
let vc = -999
let ic = -999
meas tran vnode avg v(out3) from=40u to=50u
meas tran vm avg v(xdut.xsink3.mirror) from=40u to=50u
meas tran vc avg v(xdut.xsink3.cascode) from=40u to=50u
meas tran ic avg vcl3#branch from=40u to=50u
if vnode = -999 or vm = -999 or vc = -999 or ic = -999
  echo "clients: output 3 not measured"
  quit 1
end
let vc = vc - vm
let err = 100*(ic - iref)/iref
let ic = ic*1e6
echo "3 $&vnode $&vm $&vc $&ic $&err"
let vnode = -999
let vm = -999
let vc = -999
let ic = -999
meas tran vnode avg v(out4) from=40u to=50u
meas tran vm avg v(xdut.xsink4.mirror) from=40u to=50u
meas tran vc avg v(xdut.xsink4.cascode) from=40u to=50u
meas tran ic avg vcl4#branch from=40u to=50u
if vnode = -999 or vm = -999 or vc = -999 or ic = -999
  echo "clients: output 4 not measured"
  quit 1
end
let vc = vc - vm
let err = 100*(ic - iref)/iref
let ic = ic*1e6
echo "4 $&vnode $&vm $&vc $&ic $&err"
.endc
.end
