* Output trim steps over all 32 codes
.include client.sp
.include ../cells/bias_top.sp

.param code=0

vsup vdd 0 {vdd}

* trim pins through 1 kOhm
vtrim0 trim0_in 0 {vdd*(floor(code/1)-2*floor(code/2))}
vtrim1 trim1_in 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2_in 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3_in 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim4 trim4_in 0 {vdd*(floor(code/16)-2*floor(code/32))}
rtrim0 trim0_in trim0 1k
rtrim1 trim1_in trim1 1k
rtrim2 trim2_in trim2 1k
rtrim3 trim3_in trim3 1k
rtrim4 trim4_in trim4 1k

* ptrim code 16, normal mode
vhigh high 0 {vdd}
rptrim0 ptrim0 0 1k
rptrim1 ptrim1 0 1k
rptrim2 ptrim2 0 1k
rptrim3 ptrim3 0 1k
rptrim4 high ptrim4 1k
rtest test 0 1k
rsel0 sel0 0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k
rsel3 sel3 0 1k

* idle tester line
vpad padf 0 0.8
rpad padf pad 100

xdut vdd 0 trim0 trim1 trim2 trim3 trim4 ptrim0 ptrim1 ptrim2 ptrim3 ptrim4
+ test sel0 sel1 sel2 sel3 out0 out1 out2 out3 out4 out5 out6 out7 ptat0 ptat1 pad bias_top

* clients, each read in its supply leg
vcl0 vdd client0 0
xcl0 out0 client0 client
vcl1 vdd client1 0
xcl1 out1 client1 client
vcl2 vdd client2 0
xcl2 out2 client2 client
vcl3 vdd client3 0
xcl3 out3 client3 client
vcl4 vdd client4 0
xcl4 out4 client4 client
vcl5 vdd client5 0
xcl5 out5 client5 client
vcl6 vdd client6 0
xcl6 out6 client6 client
vcl7 vdd client7 0
xcl7 out7 client7 client
xclp0 ptat0 vdd client
xclp1 ptat1 vdd client

* Start each operating point in the running state
* The core also holds a zero-current state, which the solver can reach from
* an unguided start.
.nodeset v(xdut.pg)={vdd-0.9} v(xdut.xcore.na)=0.75 v(xdut.xcore.nb)=0.75

.control
save vcl0#branch vcl1#branch vcl2#branch vcl3#branch vcl4#branch vcl5#branch vcl6#branch vcl7#branch
let out0 = vector(32)
let out1 = vector(32)
let out2 = vector(32)
let out3 = vector(32)
let out4 = vector(32)
let out5 = vector(32)
let out6 = vector(32)
let out7 = vector(32)
let code = 0
while code < 32
  * Solve the operating point at this code
  alterparam code = $&code
  reset
  op
  set reading0 = "$&vcl0#branch"
  set reading1 = "$&vcl1#branch"
  set reading2 = "$&vcl2#branch"
  set reading3 = "$&vcl3#branch"
  set reading4 = "$&vcl4#branch"
  set reading5 = "$&vcl5#branch"
  set reading6 = "$&vcl6#branch"
  set reading7 = "$&vcl7#branch"
  setplot const
  let out0[code] = $reading0
  let out1[code] = $reading1
  let out2[code] = $reading2
  let out3[code] = $reading3
  let out4[code] = $reading4
  let out5[code] = $reading5
  let out6[code] = $reading6
  let out7[code] = $reading7
  let ua = out0[code]*1e6
  echo "code $&code out0 $&ua uA"
  let code = code + 1
end

* Take the extreme steps of every output
let step_min = 100
let step_max = 0
let worst = -1
let output = 0
foreach name out0 out1 out2 out3 out4 out5 out6 out7
  let current = $name
  if vecmin(current) lt 1e-6
    echo "outsteps: output $&output carries under 1 uA at some code"
    quit 1
  end
  let code = 1
  while code < 32
    let step = 100*(current[code]/current[code - 1] - 1)
    if step lt step_min
      let step_min = step
    end
    if step gt step_max
      let step_max = step
      let worst = output
    end
    let code = code + 1
  end
  let output = output + 1
end

let top0 = 100*(out0[31]/out0[30] - 1)
let i0_code0_ua = out0[0]*1e6
let i0_code31_ua = out0[31]*1e6
echo "i0_code0_ua = $&i0_code0_ua"
echo "i0_code31_ua = $&i0_code31_ua"
echo "out0_top_step_pct = $&top0"
echo "worst_output = $&worst"
echo "step_min_pct = $&step_min"
echo "step_max_pct = $&step_max"
.endc
.end
