* Pad floor, output 5 at code 16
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

* select output 5, test mode from 50 us
vsel0 sel0_in 0 pwl(0 0 10u {vdd})
vsel1 sel1_in 0 0
vsel2 sel2_in 0 pwl(0 0 10u {vdd})
vtest test_in 0 pwl(0 0 50u 0 50.001u {vdd})
rsel0 sel0_in sel0 1k
rsel1 sel1_in sel1 1k
rsel2 sel2_in sel2 1k
rsel3 sel3 0 1k
rtest test_in test 1k

* tester force line, 0.30 to 0.50 V in 10 mV steps of 5 us
vpad padf 0 pwl(
+ 0 0.30 60u 0.30 60.001u 0.31 65u 0.31 65.001u 0.32 70u 0.32
+ 70.001u 0.33 75u 0.33 75.001u 0.34 80u 0.34 80.001u 0.35 85u 0.35
+ 85.001u 0.36 90u 0.36 90.001u 0.37 95u 0.37 95.001u 0.38 100u 0.38
+ 100.001u 0.39 105u 0.39 105.001u 0.40 110u 0.40 110.001u 0.41 115u 0.41
+ 115.001u 0.42 120u 0.42 120.001u 0.43 125u 0.43 125.001u 0.44 130u 0.44
+ 130.001u 0.45 135u 0.45 135.001u 0.46 140u 0.46 140.001u 0.47 145u 0.47
+ 145.001u 0.48 150u 0.48 150.001u 0.49 155u 0.49 155.001u 0.50 160u 0.50)
rpad padf pad 100
cpad pad 0 2p

xdut vdd 0 trim0 trim1 trim2 trim3 trim4 ptrim0 ptrim1 ptrim2 ptrim3 ptrim4
+ test sel0 sel1 sel2 sel3 out0 out1 out2 out3 out4 out5 out6 out7 ptat0 ptat1 pad bias_top

* clients, output 5 read in its supply leg
xcl0 out0 vdd client
xcl1 out1 vdd client
xcl2 out2 vdd client
xcl3 out3 vdd client
xcl4 out4 vdd client
vcl5 vdd client5 0
xcl5 out5 client5 client
xcl6 out6 vdd client
xcl7 out7 vdd client
xclp0 ptat0 vdd client
xclp1 ptat1 vdd client

.control
save vcl5#branch vpad#branch pad out5 xdut.xsink5.mirror xdut.xsink5.cascode
save @m.xdut.xsink5.xmm.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xsink5.xmc.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.1u 165u 0 0.2u

* read the client current in normal mode
let iclient = -999
meas tran iclient avg vcl5#branch from=40u to=48u
if iclient = -999
  echo "pad floor: client current not measured"
  quit 1
end
let vout = -999
meas tran vout avg v(out5) from=40u to=48u
echo "client node $&vout V, client current $&iclient A"

* read every step once settled
let margin_mirror = v(xdut.xsink5.mirror) - @m.xdut.xsink5.xmm.msky130_fd_pr__nfet_01v8[vdsat]
let margin_cascode = v(xdut.xsink5.cascode) - v(xdut.xsink5.mirror) - @m.xdut.xsink5.xmc.msky130_fd_pr__nfet_01v8[vdsat]
let short = 0
let step = 0
echo "pad_v err_pct mirror_margin_v cascode_margin_v"
while step < 21
  let tend = 60e-6 + 5e-6*step - 0.1e-6
  let ipad = -999
  let vstep = -999
  let mm = -999
  let mc = -999
  let tbegin = tend - 2e-6
  meas tran ipad avg vpad#branch from=$&tbegin to=$&tend
  meas tran vstep find v(pad) at=$&tend
  meas tran mm find margin_mirror at=$&tend
  meas tran mc find margin_cascode at=$&tend
  if ipad = -999 or vstep = -999 or mm = -999 or mc = -999
    echo "pad floor: step $&step not measured"
    quit 1
  end
  let err = 100*(-ipad - iclient)/iclient
  echo "$&vstep $&err $&mm $&mc"
  if err < -1
    let short = vstep
  end
  let step = step + 1
end
echo "pad current 1% short at or below $&short V (0 if never within the sweep)"
.endc
.end
