* Start-up from a supply ramp
.include ../cells/bias_core.sp

.param code_low=0 code_high=31

* Ramp the supply from zero in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})

* Code 0 core with its distribution load
vcorelow vdd vddlow 0
xlow vddlow 0 pglow pglow nslow rglow tlow0 tlow1 tlow2 tlow3 tlow4 bias_core
xdlow vdd 0 pglow vbnlow vbclow dist
vrglow rglow 0 0
rtlow0 tlow0 slow0 1k
rtlow1 tlow1 slow1 1k
rtlow2 tlow2 slow2 1k
rtlow3 tlow3 slow3 1k
rtlow4 tlow4 slow4 1k
vtlow0 slow0 0 {vdd*(floor(code_low/1)-2*floor(code_low/2))}
vtlow1 slow1 0 {vdd*(floor(code_low/2)-2*floor(code_low/4))}
vtlow2 slow2 0 {vdd*(floor(code_low/4)-2*floor(code_low/8))}
vtlow3 slow3 0 {vdd*(floor(code_low/8)-2*floor(code_low/16))}
vtlow4 slow4 0 {vdd*(floor(code_low/16)-2*floor(code_low/32))}

* Code 31 core with its distribution load
vcorehigh vdd vddhigh 0
xhigh vddhigh 0 pghigh pghigh nshigh rghigh thigh0 thigh1 thigh2 thigh3 thigh4 bias_core
xdhigh vdd 0 pghigh vbnhigh vbchigh dist
vrghigh rghigh 0 0
rthigh0 thigh0 shigh0 1k
rthigh1 thigh1 shigh1 1k
rthigh2 thigh2 shigh2 1k
rthigh3 thigh3 shigh3 1k
rthigh4 thigh4 shigh4 1k
vthigh0 shigh0 0 {vdd*(floor(code_high/1)-2*floor(code_high/2))}
vthigh1 shigh1 0 {vdd*(floor(code_high/2)-2*floor(code_high/4))}
vthigh2 shigh2 0 {vdd*(floor(code_high/4)-2*floor(code_high/8))}
vthigh3 shigh3 0 {vdd*(floor(code_high/8)-2*floor(code_high/16))}
vthigh4 shigh4 0 {vdd*(floor(code_high/16)-2*floor(code_high/32))}

.control
save vrglow#branch vrghigh#branch vcorelow#branch vcorehigh#branch
tran 10n 60u 0 10n

foreach side low high
  * Take the final current as the mean of the last 5 us
  let final_$side = 0
  meas tran final_$side avg i(vrg$side) from=55u to=60u
  if final_$side le 0
    echo "startup: no final current for code_$side"
    quit 1
  end

  * Find the last sample outside the 1% band
  let current = i(vrg$side)
  let outside = (current gt 1.01*final_$side) | (current lt 0.99*final_$side)
  let settle = vecmax(outside*time)*1e6
  if settle ge 55
    echo "startup: code_$side has not settled by 55 us"
  end
  let final_ua = final_$side*1e6
  echo "code_$side current $&final_ua uA"
  echo "settle_us = $&settle"

  * Average the core supply over the settled window
  let idle_$side = 0
  meas tran idle_$side avg i(vcore$side) from=55u to=60u
  if idle_$side le 0
    echo "startup: no idle current for code_$side"
    quit 1
  end
  let idle_ua = idle_$side*1e6
  echo "core_idle_ua = $&idle_ua"
end
.endc
.end
