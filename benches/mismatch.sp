* Output mismatch, outputs 0 and 7
.include client.sp
.include ../cells/bias_top.sp

* supply ramp
vsup vdd 0 pwl(0 0 10u {vdd})

* trim code 16, normal mode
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

* clients, outputs 0 and 7 read in their supply legs
vcl0 vdd client0 0
xcl0 out0 client0 client
xcl1 out1 vdd client
xcl2 out2 vdd client
xcl3 out3 vdd client
xcl4 out4 vdd client
xcl5 out5 vdd client
xcl6 out6 vdd client
vcl7 vdd client7 0
xcl7 out7 client7 client
xclp0 ptat0 vdd client
xclp1 ptat1 vdd client

.control
save vcl0#branch vcl7#branch
tran 0.1u 50u 0 0.2u

* average both outputs once settled
let i0 = -999
let i7 = -999
meas tran i0 avg vcl0#branch from=40u to=50u
meas tran i7 avg vcl7#branch from=40u to=50u
if i0 = -999 or i7 = -999
  echo "mismatch: output current not measured"
  quit 1
end

let mean = (i0 + i7)/2
let dev = 100*(i0 - i7)/mean/sqrt(2)
let i0_ua = i0*1e6
let i7_ua = i7*1e6
echo "i0_ua = $&i0_ua"
echo "i7_ua = $&i7_ua"
echo "out_dev_pct = $&dev"
.endc
.end
