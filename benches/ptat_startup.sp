* PTAT start-up from a supply ramp, codes 0 and 31
.include client.sp
.include ../cells/bias_core.sp
.include ../cells/ptat_core.sp

* supply with a 10 us ramp
vsup vsupf 0 pwl(0 0 10u {vdd})
rsup vsupf vdd 1

* trim pins of both parts follow the supply through 1 kOhm
* The code 0 part holds both cores' pins low, the code 31 part holds them
* high, so the constant-gm share starts at its own extreme codes too.
etr trd 0 vdd 0 1
rlow0 low 0 1k
rhigh0 trd high 1k

* sinks' gates, client side on
ren en 0 1k
ren_b trd en_b 1k
vpad pad 0 0.8

* code 0 part
xclow vddlow 0 pglow pglow nslow 0 low low low low low bias_core
xdlow vddlow 0 pglow vbnlow vbclow dist
xplow vddplow 0 pgplow low low low low low ptat_core
xdplow vddplow 0 pgplow pglow vbnplow vbcplow distp
xslow0 vdd 0 vbnplow vbcplow en en_b outlow0 pad sink
xslow1 vdd 0 vbnplow vbcplow en en_b outlow1 pad sink

* code 31 part
xchigh vddhigh 0 pghigh pghigh nshigh 0 high high high high high bias_core
xdhigh vddhigh 0 pghigh vbnhigh vbchigh dist
xphigh vddphigh 0 pgphigh high high high high high ptat_core
xdphigh vddphigh 0 pgphigh pghigh vbnphigh vbcphigh distp
xshigh0 vdd 0 vbnphigh vbcphigh en en_b outhigh0 pad sink
xshigh1 vdd 0 vbnphigh vbcphigh en en_b outhigh1 pad sink

* clients, each behind its meter
vmlow0 outlow0 clow0 0
vmlow1 outlow1 clow1 0
vmhigh0 outhigh0 chigh0 0
vmhigh1 outhigh1 chigh1 0
xcllow0 clow0 vdd client
xcllow1 clow1 vdd client
xclhigh0 chigh0 vdd client
xclhigh1 chigh1 vdd client

* supply meters of the constant-gm cores and of the PTAT parts
vdlow vdd vddlow 0
vdhigh vdd vddhigh 0
vdplow vdd vddplow 0
vdphigh vdd vddphigh 0

.control
save i(vdplow) i(vdphigh) i(vmlow0) i(vmlow1) i(vmhigh0) i(vmhigh1)
+ @m.xplow.xgen.xkick.msky130_fd_pr__nfet_01v8[id] @m.xphigh.xgen.xkick.msky130_fd_pr__nfet_01v8[id]
tran 10n 60u 0 10n

foreach side low high
  let settle = 0
  let final_sum = 0
  foreach k 0 1
    * Take the final current as the mean of the last 5 us
    let final = 0
    meas tran final avg i(vm$side$k) from=55u to=60u
    let final = -final
    if final le 1e-6
      echo "ptat_startup: output $k of the code_$side part carries no current"
      quit 1
    end

    * Find the last sample outside the 1% band
    let current = -i(vm$side$k)
    let outside = (current gt 1.01*final) | (current lt 0.99*final)
    let leaves = vecmax(outside*time)*1e6
    if leaves ge 55
      echo "ptat_startup: output $k of the code_$side part has not settled by 55 us"
      quit 1
    end
    if leaves gt settle
      let settle = leaves
    end
    let final_sum = final_sum + final
  end
  let final_ua = final_sum/2*1e6
  echo "code_$side mean output $&final_ua uA"
  echo "settle_us = $&settle"

  * Average the PTAT part's own supply current over the settled window
  let idle = 0
  meas tran idle avg i(vdp$side) from=55u to=60u
  if idle le 0
    echo "ptat_startup: no supply current for the code_$side PTAT part"
    quit 1
  end
  let idle_ua = idle*1e6
  echo "ptat_supply_ua = $&idle_ua"

  * Show how much the kick still pulls in regulation
  let kick = -1
  meas tran kick avg @m.xp{$side}.xgen.xkick.msky130_fd_pr__nfet_01v8[id] from=55u to=60u
  if kick = -1
    echo "ptat_startup: kick current of the code_$side part not measured"
    quit 1
  end
  let kick_na = kick*1e9
  echo "kick_na = $&kick_na"
end
.endc
.end
