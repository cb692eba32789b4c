* Whole circuit trimmed through the pad
.include client.sp
.include ../cells/bias_top.sp

* The tester trims at 1.8 V, and the part then runs at the corner's supply.
.param code=16 test=1 vrun=1.8
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* supply with a 10 us ramp
vsup vsupf 0 pwl(0 0 10u {vrun})
rsup vsupf vdd 1
vcorner corner 0 {vdd}
rcorner corner 0 1meg

* pins follow the supply through their drivers' resistance
etr0 tr0d 0 vdd 0 {bit0}
etr1 tr1d 0 vdd 0 {bit1}
etr2 tr2d 0 vdd 0 {bit2}
etr3 tr3d 0 vdd 0 {bit3}
etr4 tr4d 0 vdd 0 {bit4}
etest testd 0 vdd 0 {test}
rtr0 tr0d trim0 1k
rtr1 tr1d trim1 1k
rtr2 tr2d trim2 1k
rtr3 tr3d trim3 1k
rtr4 tr4d trim4 1k
rtest testd test 1k
rsel0 sel0 0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k

* tester's force line on the pad
vpad padf 0 0.8
rpad padf pad 100
cpad pad 0 2p

xdut vdd 0 trim0 trim1 trim2 trim3 trim4 test sel0 sel1 sel2
+ out0 out1 out2 out3 out4 out5 out6 out7 pad bias_top

* clients, each behind its meter
vm0 out0 c0 0
vm1 out1 c1 0
vm2 out2 c2 0
vm3 out3 c3 0
vm4 out4 c4 0
vm5 out5 c5 0
vm6 out6 c6 0
vm7 out7 c7 0
xcl0 c0 vdd client
xcl1 c1 vdd client
xcl2 c2 vdd client
xcl3 c3 vdd client
xcl4 c4 vdd client
xcl5 c5 vdd client
xcl6 c6 vdd client
xcl7 c7 vdd client

.control
save i(vpad) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)

* Effective unit count of the array, from the code sweep at tt. The law
* I ~ 1/(neff - code)^2 gives the first guess, and readings correct it.
* Every state vector is made here, before the first analysis, so that it
* lives in the const plot and each later plot sees it.
let neff = 112
let target = 10
let code = 16
let next = 16
let reads = 0
let chosen = -1
let reading = 0
let first_code = 0
let first_reading = 0
let last_code = 0
let last_reading = 0
let exponent = 2
let trial = 0
let worst = 0
let best = 0
let best_error = 1e9
let chosen_error = 0
let supply = 1.8
let shown = 0

* read the pad as the tester does, at most six times
while chosen < 0
  alterparam code = $&code
  reset
  tran 20n 40u
  meas tran ipad avg i(vpad) from=30u to=40u
  let const.supply = v(corner)[0]
  let const.reading = -ipad*1e6
  let const.reads = reads + 1
  echo pad_reading_ua = $&reading at code $&code
  let const.next = code

  if reads = 1
    let const.first_code = code
    let const.first_reading = reading
    let const.next = floor(neff - (neff - code)*sqrt(reading/target) + 0.5)
  end
  if reads = 2
    if abs(reading - target) <= reading/(neff - code)
      let const.chosen = code
    else
      let const.exponent = ln(reading/first_reading)/ln((neff - first_code)/(neff - code))
      let const.next = floor(neff - (neff - code)*(reading/target)^(1/exponent) + 0.5)
    end
  end
  if reads >= 4
    if (reading - target)*(last_reading - target) <= 0
      let const.chosen = code
      if abs(last_reading - target) < abs(reading - target)
        let const.chosen = last_code
      end
    end
  end
  if reads >= 3
    let const.next = code + 1
    if reading > target
      let const.next = code - 1
    end
  end

  if next < 0
    let const.next = 0
  end
  if next > 31
    let const.next = 31
  end
  if chosen < 0
    if next = code
      let const.chosen = code
    end
  end
  if chosen < 0
    if reads >= 6
      let const.chosen = code
    end
  end
  let const.last_code = code
  let const.last_reading = reading
  let const.code = next
end
echo chosen_code = $&chosen
echo pad_readings = $&reads

* run the trimmed part and its neighbours in normal mode
alterparam test = 0
alterparam vrun = $&supply
let const.trial = chosen - 1
while trial <= chosen + 1
  if trial >= 0
    if trial <= 31
      alterparam code = $&trial
      reset
      tran 20n 40u
      meas tran iout0 avg i(vm0) from=30u to=40u
      meas tran iout1 avg i(vm1) from=30u to=40u
      meas tran iout2 avg i(vm2) from=30u to=40u
      meas tran iout3 avg i(vm3) from=30u to=40u
      meas tran iout4 avg i(vm4) from=30u to=40u
      meas tran iout5 avg i(vm5) from=30u to=40u
      meas tran iout6 avg i(vm6) from=30u to=40u
      meas tran iout7 avg i(vm7) from=30u to=40u
      let const.worst = max(abs(-1e6*iout0 - target), abs(-1e6*iout1 - target))
      let const.worst = max(worst, max(abs(-1e6*iout2 - target), abs(-1e6*iout3 - target)))
      let const.worst = max(worst, max(abs(-1e6*iout4 - target), abs(-1e6*iout5 - target)))
      let const.worst = max(worst, max(abs(-1e6*iout6 - target), abs(-1e6*iout7 - target)))
      let const.worst = worst/target*100
      if trial = chosen
        let const.chosen_error = worst
        let const.shown = -1e6*iout0
        echo out0_ua = $&shown
        let const.shown = -1e6*iout1
        echo out1_ua = $&shown
        let const.shown = -1e6*iout2
        echo out2_ua = $&shown
        let const.shown = -1e6*iout3
        echo out3_ua = $&shown
        let const.shown = -1e6*iout4
        echo out4_ua = $&shown
        let const.shown = -1e6*iout5
        echo out5_ua = $&shown
        let const.shown = -1e6*iout6
        echo out6_ua = $&shown
        let const.shown = -1e6*iout7
        echo out7_ua = $&shown
      end
      if worst < best_error
        let const.best = trial
        let const.best_error = worst
      end
    end
  end
  let const.trial = trial + 1
end
echo best_code = $&best
echo err_pct = $&chosen_error
echo iout_err_pct = $&chosen_error
.endc
.end
