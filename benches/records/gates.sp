* Gate drop and off-gate leakage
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

* tester force line and output 0, both stepped 0.4 to 1.2 V
vpad padf 0 pwl(
+ 0 0.4 60u 0.4 60.001u 0.45 65u 0.45 65.001u 0.50 70u 0.50
+ 70.001u 0.55 75u 0.55 75.001u 0.60 80u 0.60 80.001u 0.65 85u 0.65
+ 85.001u 0.70 90u 0.70 90.001u 0.75 95u 0.75 95.001u 0.80 100u 0.80
+ 100.001u 0.85 105u 0.85 105.001u 0.90 110u 0.90 110.001u 0.95 115u 0.95
+ 115.001u 1.00 120u 1.00 120.001u 1.05 125u 1.05 125.001u 1.10 130u 1.10
+ 130.001u 1.15 135u 1.15 135.001u 1.20 140u 1.20)
rpad padf pad 100
cpad pad 0 2p
vout0 out0 0 pwl(
+ 0 0.4 60u 0.4 60.001u 0.45 65u 0.45 65.001u 0.50 70u 0.50
+ 70.001u 0.55 75u 0.55 75.001u 0.60 80u 0.60 80.001u 0.65 85u 0.65
+ 85.001u 0.70 90u 0.70 90.001u 0.75 95u 0.75 95.001u 0.80 100u 0.80
+ 100.001u 0.85 105u 0.85 105.001u 0.90 110u 0.90 110.001u 0.95 115u 0.95
+ 115.001u 1.00 120u 1.00 120.001u 1.05 125u 1.05 125.001u 1.10 130u 1.10
+ 130.001u 1.15 135u 1.15 135.001u 1.20 140u 1.20)

xdut vdd 0 trim0 trim1 trim2 trim3 trim4 ptrim0 ptrim1 ptrim2 ptrim3 ptrim4
+ test sel0 sel1 sel2 sel3 out0 out1 out2 out3 out4 out5 out6 out7 ptat0 ptat1 pad bias_top

* clients on the other outputs
xcl1 out1 vdd client
xcl2 out2 vdd client
xcl3 out3 vdd client
xcl4 out4 vdd client
xcl5 out5 vdd client
xcl6 out6 vdd client
xcl7 out7 vdd client
xclp0 ptat0 vdd client
xclp1 ptat1 vdd client

.control
save vpad#branch pad out0 xdut.xsink5.cascode xdut.xsink0.cascode
save @m.xdut.xsink5.xmc.msky130_fd_pr__nfet_01v8[id]
tran 0.1u 145u 0 0.2u

* read every step once settled
* Leakage is the pad current less the selected cascode's own drain current.
let leak = -vpad#branch - @m.xdut.xsink5.xmc.msky130_fd_pr__nfet_01v8[id]
let drop_pad = v(pad) - v(xdut.xsink5.cascode)
let drop_out = v(out0) - v(xdut.xsink0.cascode)
let leak_worst = 0
let drop_worst = 0
let step = 0
echo "pad_v pad_gate_drop_mv out_gate_drop_mv leakage_na"
while step < 17
  let tend = 60e-6 + 5e-6*step - 0.1e-6
  let tbegin = tend - 2e-6
  let vstep = -999
  let il = -999
  let dp = -999
  let do = -999
  meas tran vstep avg v(pad) from=$&tbegin to=$&tend
  meas tran il avg leak from=$&tbegin to=$&tend
  meas tran dp avg drop_pad from=$&tbegin to=$&tend
  meas tran do avg drop_out from=$&tbegin to=$&tend
  if vstep = -999 or il = -999 or dp = -999 or do = -999
    echo "gates: step $&step not measured"
    quit 1
  end
  let il = il*1e9
  let dp = dp*1e3
  let do = do*1e3
  echo "$&vstep $&dp $&do $&il"
  if abs(il) > abs(leak_worst)
    let leak_worst = il
  end
  if dp > drop_worst
    let drop_worst = dp
  end
  if do > drop_worst
    let drop_worst = do
  end
  let step = step + 1
end
echo "worst gate drop $&drop_worst mV, worst leakage into the pad $&leak_worst nA"
.endc
.end
