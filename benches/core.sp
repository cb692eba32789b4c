* Core alone, start-up and branch current at codes 0 and 31
.include ../cells/bias_core.sp
.include ../cells/dist.sp

* supply with a 10 us ramp
vsup vsupf 0 pwl(0 0 10u {vdd})
rsup vsupf vdd 1

* trim pins through 1 kOhm, all low on one core and all high on the other
etr trd 0 vdd 0 1
rlow0 low0 0 1k
rlow1 low1 0 1k
rlow2 low2 0 1k
rlow3 low3 0 1k
rlow4 low4 0 1k
rhigh0 trd high0 1k
rhigh1 trd high1 1k
rhigh2 trd high2 1k
rhigh3 trd high3 1k
rhigh4 trd high4 1k

* two cores, each strapped and loaded by its reference
* The array's ground end returns through a meter, so it reads the branch current.
x0 vdd 0 pg0 pg0 ns0 rg0 low0 low1 low2 low3 low4 bias_core
xd0 vdd 0 pg0 vbn0 vbc0 dist
vm0 rg0 0 0
x31 vdd 0 pg31 pg31 ns31 rg31 high0 high1 high2 high3 high4 bias_core
xd31 vdd 0 pg31 vbn31 vbc31 dist
vm31 rg31 0 0

.control
save i(vm0) i(vm31) v(x0.sense) v(x31.sense)
tran 10n 40u 0 10n
let sense0 = v(x0.sense)
let sense31 = v(x31.sense)

foreach code 0 31
  * take the final current as the mean of the last 5 us
  let final = 0
  meas tran final avg i(vm$code) from=35u to=40u
  if final le 2e-6
    echo "core: the code $code core carries no branch current"
    quit 1
  end

  * find the last sample outside the 1% band
  let current = i(vm$code)
  let outside = (current gt 1.01*final) | (current lt 0.99*final)
  let leaves = vecmax(outside*time)*1e6
  if leaves ge 35
    echo "core: the code $code core has not settled by 35 us"
    quit 1
  end
  let branch_ua = final*1e6
  let sense = 0
  meas tran sense avg sense$code from=35u to=40u
  echo "branch_ua_code$code = $&branch_ua"
  echo "sense_v_code$code = $&sense"
  echo "settle_us = $&leaves"
end
.endc
.end
