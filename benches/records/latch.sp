* Power-up state at codes 0, 16, 23, 28 and 31
.include ../client.sp
.include ../../cells/bias_top.sp

* supply with a 10 us ramp
vsup vsupf 0 pwl(0 0 10u {vdd})
rsup vsupf vdd 1

* trim and ptrim pins through 1 kOhm, high pins follow the supply
etr trd 0 vdd 0 1
rlow low 0 1k
rhigh trd high 1k

* test mode off, output 0 selected
rtest testpin 0 1k
rsel0 sel0 0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k
rsel3 sel3 0 1k

* tester's force line, shared by the idle pads
vpad padf 0 0.8
rpad padf pad 100
cpad pad 0 2p

* one part a code on both trims, trim0 and ptrim0 first
xpart0 vdd 0 low low low low low low low low low low testpin sel0 sel1 sel2 sel3
+ out0_0 out0_1 out0_2 out0_3 out0_4 out0_5 out0_6 out0_7 ptat0_0 ptat0_1 pad bias_top
xpart16 vdd 0 low low low low high low low low low high testpin sel0 sel1 sel2 sel3
+ out16_0 out16_1 out16_2 out16_3 out16_4 out16_5 out16_6 out16_7 ptat16_0 ptat16_1 pad bias_top
xpart23 vdd 0 high high high low high high high high low high testpin sel0 sel1 sel2 sel3
+ out23_0 out23_1 out23_2 out23_3 out23_4 out23_5 out23_6 out23_7 ptat23_0 ptat23_1 pad bias_top
xpart28 vdd 0 low low high high high low low high high high testpin sel0 sel1 sel2 sel3
+ out28_0 out28_1 out28_2 out28_3 out28_4 out28_5 out28_6 out28_7 ptat28_0 ptat28_1 pad bias_top
xpart31 vdd 0 high high high high high high high high high high testpin sel0 sel1 sel2 sel3
+ out31_0 out31_1 out31_2 out31_3 out31_4 out31_5 out31_6 out31_7 ptat31_0 ptat31_1 pad bias_top

* clients, output 0 of each part behind its meter
vm0 out0_0 client0 0
xcl0_0 client0 vdd client
xcl0_1 out0_1 vdd client
xcl0_2 out0_2 vdd client
xcl0_3 out0_3 vdd client
xcl0_4 out0_4 vdd client
xcl0_5 out0_5 vdd client
xcl0_6 out0_6 vdd client
xcl0_7 out0_7 vdd client
vm16 out16_0 client16 0
xcl16_0 client16 vdd client
xcl16_1 out16_1 vdd client
xcl16_2 out16_2 vdd client
xcl16_3 out16_3 vdd client
xcl16_4 out16_4 vdd client
xcl16_5 out16_5 vdd client
xcl16_6 out16_6 vdd client
xcl16_7 out16_7 vdd client
vm23 out23_0 client23 0
xcl23_0 client23 vdd client
xcl23_1 out23_1 vdd client
xcl23_2 out23_2 vdd client
xcl23_3 out23_3 vdd client
xcl23_4 out23_4 vdd client
xcl23_5 out23_5 vdd client
xcl23_6 out23_6 vdd client
xcl23_7 out23_7 vdd client
vm28 out28_0 client28 0
xcl28_0 client28 vdd client
xcl28_1 out28_1 vdd client
xcl28_2 out28_2 vdd client
xcl28_3 out28_3 vdd client
xcl28_4 out28_4 vdd client
xcl28_5 out28_5 vdd client
xcl28_6 out28_6 vdd client
xcl28_7 out28_7 vdd client
vm31 out31_0 client31 0
xcl31_0 client31 vdd client
xcl31_1 out31_1 vdd client
xcl31_2 out31_2 vdd client
xcl31_3 out31_3 vdd client
xcl31_4 out31_4 vdd client
xcl31_5 out31_5 vdd client
xcl31_6 out31_6 vdd client
xcl31_7 out31_7 vdd client

* clients of the PTAT outputs
xclp0_0 ptat0_0 vdd client
xclp0_1 ptat0_1 vdd client
xclp16_0 ptat16_0 vdd client
xclp16_1 ptat16_1 vdd client
xclp23_0 ptat23_0 vdd client
xclp23_1 ptat23_1 vdd client
xclp28_0 ptat28_0 vdd client
xclp28_1 ptat28_1 vdd client
xclp31_0 ptat31_0 vdd client
xclp31_1 ptat31_1 vdd client

.control
save i(vm0) i(vm16) i(vm23) i(vm28) i(vm31)
+ xpart0.pg xpart16.pg xpart23.pg xpart28.pg xpart31.pg
+ xpart0.xcore.na xpart16.xcore.na xpart23.xcore.na xpart28.xcore.na xpart31.xcore.na
+ xpart0.xcore.nb xpart16.xcore.nb xpart23.xcore.nb xpart28.xcore.nb xpart31.xcore.nb
tran 10n 60u 0 10n

* Judge each part by its state over the last 10 us
* A running core holds na and nb together and carries current. The
* high-current latch leaves the OTA out of balance with pg near 0.4 V, and
* the zero-current state carries nothing.
echo "code output_ua pg_v na_v nb_v"
foreach code 0 16 23 28 31
  let output = -999
  let gate = -999
  let left = -999
  let right = -999
  meas tran output avg i(vm$code) from=50u to=60u
  meas tran gate avg v(xpart{$code}.pg) from=50u to=60u
  meas tran left avg v(xpart{$code}.xcore.na) from=50u to=60u
  meas tran right avg v(xpart{$code}.xcore.nb) from=50u to=60u
  if output = -999 or gate = -999 or left = -999 or right = -999
    echo "latch: the code $code part was not measured"
    quit 1
  end
  let output_ua = -output*1e6
  let balance_mv = abs(left - right)*1e3
  echo "$code $&output_ua $&gate $&left $&right"
  echo "output_ua = $&output_ua"
  echo "balance_mv = $&balance_mv"
end
.endc
.end
