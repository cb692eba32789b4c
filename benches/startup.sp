* Start-up of the whole circuit from a supply ramp, codes 0 and 31
.include client.sp
.include ../cells/bias_top.sp

* supply with a 10 us ramp
vsup vsupf 0 pwl(0 0 10u {vdd})
rsup vsupf vdd 1

* trim pins of both parts follow the supply through 1 kOhm
* Code 0 holds every trim and ptrim pin low, code 31 holds every one high.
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

* test mode off, output 0 selected
rtestlow testlow 0 1k
rsellow0 sellow0 0 1k
rsellow1 sellow1 0 1k
rsellow2 sellow2 0 1k
rsellow3 sellow3 0 1k
rtesthigh testhigh 0 1k
rselhigh0 selhigh0 0 1k
rselhigh1 selhigh1 0 1k
rselhigh2 selhigh2 0 1k
rselhigh3 selhigh3 0 1k

* tester's force line on each pad
vpadlow padflow 0 0.8
rpadlow padflow padlow 100
cpadlow padlow 0 2p
vpadhigh padfhigh 0 0.8
rpadhigh padfhigh padhigh 100
cpadhigh padhigh 0 2p

* code 0 part
xlow vddlow 0 low0 low1 low2 low3 low4 low0 low1 low2 low3 low4
+ testlow sellow0 sellow1 sellow2 sellow3
+ outlow0 outlow1 outlow2 outlow3 outlow4 outlow5 outlow6 outlow7 ptatlow0 ptatlow1 padlow bias_top

* code 31 part
xhigh vddhigh 0 high0 high1 high2 high3 high4 high0 high1 high2 high3 high4
+ testhigh selhigh0 selhigh1 selhigh2 selhigh3
+ outhigh0 outhigh1 outhigh2 outhigh3 outhigh4 outhigh5 outhigh6 outhigh7 ptathigh0 ptathigh1 padhigh bias_top

* clients, each behind its meter
vmlow0 outlow0 clow0 0
vmlow1 outlow1 clow1 0
vmlow2 outlow2 clow2 0
vmlow3 outlow3 clow3 0
vmlow4 outlow4 clow4 0
vmlow5 outlow5 clow5 0
vmlow6 outlow6 clow6 0
vmlow7 outlow7 clow7 0
xcllow0 clow0 vdd client
xcllow1 clow1 vdd client
xcllow2 clow2 vdd client
xcllow3 clow3 vdd client
xcllow4 clow4 vdd client
xcllow5 clow5 vdd client
xcllow6 clow6 vdd client
xcllow7 clow7 vdd client
vmhigh0 outhigh0 chigh0 0
vmhigh1 outhigh1 chigh1 0
vmhigh2 outhigh2 chigh2 0
vmhigh3 outhigh3 chigh3 0
vmhigh4 outhigh4 chigh4 0
vmhigh5 outhigh5 chigh5 0
vmhigh6 outhigh6 chigh6 0
vmhigh7 outhigh7 chigh7 0
xclhigh0 chigh0 vdd client
xclhigh1 chigh1 vdd client
xclhigh2 chigh2 vdd client
xclhigh3 chigh3 vdd client
xclhigh4 chigh4 vdd client
xclhigh5 chigh5 vdd client
xclhigh6 chigh6 vdd client
xclhigh7 chigh7 vdd client
xclplow0 ptatlow0 vdd client
xclplow1 ptatlow1 vdd client
xclphigh0 ptathigh0 vdd client
xclphigh1 ptathigh1 vdd client

* supply meters of the two parts, clients excluded
vdlow vdd vddlow 0
vdhigh vdd vddhigh 0

.control
save i(vdlow) i(vdhigh) i(vmlow0) i(vmlow1) i(vmlow2) i(vmlow3) i(vmlow4) i(vmlow5) i(vmlow6) i(vmlow7)
+ i(vmhigh0) i(vmhigh1) i(vmhigh2) i(vmhigh3) i(vmhigh4) i(vmhigh5) i(vmhigh6) i(vmhigh7)
+ xlow.xcore.sense xhigh.xcore.sense
tran 10n 60u 0 10n

foreach side low high
  let settle = 0
  let final_sum = 0
  foreach k 0 1 2 3 4 5 6 7
    * Take the final current as the mean of the last 5 us
    let final = 0
    meas tran final avg i(vm$side$k) from=55u to=60u
    let final = -final
    if final le 1e-6
      echo "startup: output $k of the code_$side part carries no current"
      quit 1
    end

    * Find the last sample outside the 1% band
    let current = -i(vm$side$k)
    let outside = (current gt 1.01*final) | (current lt 0.99*final)
    let leaves = vecmax(outside*time)*1e6
    if leaves ge 55
      echo "startup: output $k of the code_$side part has not settled by 55 us"
      quit 1
    end
    if leaves gt settle
      let settle = leaves
    end
    let final_sum = final_sum + final
  end
  let final_ua = final_sum/8*1e6
  echo "code_$side mean output $&final_ua uA"
  echo "settle_us = $&settle"

  * Average the part's own supply current over the settled window
  let idle = 0
  meas tran idle avg i(vd$side) from=55u to=60u
  if idle le 0
    echo "startup: no supply current for the code_$side part"
    quit 1
  end
  let idle_ua = idle*1e6
  echo "idle_ua = $&idle_ua"

  * Show that the kick is off in regulation
  let sense = -999
  meas tran sense avg v(x{$side}.xcore.sense) from=55u to=60u
  if sense = -999
    echo "startup: sense node of the code_$side part not measured"
    quit 1
  end
  echo "sense_v = $&sense"
end
.endc
.end
