* Pad current against client current
.include client.sp
.include ../cells/bias_top.sp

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

* tester force line, held at 0.4 V, then stepped up by 50 mV every 5 us
* A ramp would add the pad capacitance's charging current to the reading,
* so each step is read after it has settled.
vpad padf 0 pwl(
+ 0 0.4 60u 0.4 60.001u 0.45 65u 0.45 65.001u 0.50 70u 0.50
+ 70.001u 0.55 75u 0.55 75.001u 0.60 80u 0.60 80.001u 0.65 85u 0.65
+ 85.001u 0.70 90u 0.70 90.001u 0.75 95u 0.75 95.001u 0.80 100u 0.80
+ 100.001u 0.85 105u 0.85 105.001u 0.90 110u 0.90 110.001u 0.95 115u 0.95
+ 115.001u 1.00 120u 1.00 120.001u 1.05 125u 1.05 125.001u 1.10 130u 1.10
+ 130.001u 1.15 135u 1.15 135.001u 1.20 140u 1.20)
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
save vcl5#branch vpad#branch pad out5
tran 0.1u 145u 0 0.2u

* read the client current in normal mode
let iclient = -999
meas tran iclient avg vcl5#branch from=40u to=48u
if iclient = -999
  echo "pad: client current not measured"
  quit 1
end

* compare the pad current at the end of every step
let errhigh = -1e9
let errlow = 1e9
let vhigh = 0
let vlow = 0
let step = 0
while step < 17
  let tend = 60e-6 + 5e-6*step - 0.1e-6
  let tbegin = tend - 2e-6
  let ipad = -999
  let vstep = -999
  meas tran ipad avg vpad#branch from=$&tbegin to=$&tend
  meas tran vstep avg v(pad) from=$&tbegin to=$&tend
  if ipad = -999 or vstep = -999
    echo "pad: step $&step not measured"
    quit 1
  end
  let err = 100*(-ipad - iclient)/iclient
  if err > errhigh
    let errhigh = err
    let vhigh = vstep
  end
  if err < errlow
    let errlow = err
    let vlow = vstep
  end
  let step = step + 1
end
if abs(errhigh) > abs(errlow)
  let worst = abs(errhigh)
  let vworst = vhigh
else
  let worst = abs(errlow)
  let vworst = vlow
end

let iclient_ua = iclient*1e6
echo "iclient_ua = $&iclient_ua"
echo "err_high_pct = $&errhigh"
echo "err_low_pct = $&errlow"
echo "worst_pad_v = $&vworst"
echo "err_pct = $&worst"
.endc
.end
