* Trim law over all 32 codes
.include ../cells/bias_core.sp

.param code=0

vdd vdd 0 {vdd}
xcore vdd 0 pg pg ns rgnd t0 t1 t2 t3 t4 bias_core
xdist vdd 0 pg vbn vbc dist
vrgnd rgnd 0 0

* Drive the trim pins through 1 kOhm
rt0 t0 st0 1k
vt0 st0 0 {vdd*(floor(code/1)-2*floor(code/2))}
rt1 t1 st1 1k
vt1 st1 0 {vdd*(floor(code/2)-2*floor(code/4))}
rt2 t2 st2 1k
vt2 st2 0 {vdd*(floor(code/4)-2*floor(code/8))}
rt3 t3 st3 1k
vt3 st3 0 {vdd*(floor(code/8)-2*floor(code/16))}
rt4 t4 st4 1k
vt4 st4 0 {vdd*(floor(code/16)-2*floor(code/32))}

* Start the core near its operating point
.nodeset v(pg)={vdd-0.9} v(xcore.na)=0.8 v(xcore.nb)=0.8

.control
save vrgnd#branch
let step_min = 100
let step_max = 0
let prev = 0
let code = 0
while code < 32
  * Settle the core at this code and average its branch current
  alterparam code = $&code
  reset
  tran 50n 20u
  let value = 0
  meas tran value avg i(vrgnd) from=15u to=20u
  set reading = "$&value"
  setplot const
  let value = $reading
  if value le 0
    echo "trimsweep: no branch current at code $&code"
    quit 1
  end
  let ua = value*1e6
  echo "code $&code current $&ua uA"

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
