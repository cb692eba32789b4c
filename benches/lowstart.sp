* Core alone, start-up from forced low states at codes 0 and 31
.include ../cells/bias_core.sp
.include ../cells/dist.sp

* supply already up, through its source resistance
vsup vsupf 0 {vdd}
rsup vsupf vdd 1

* trim pins through 1 kOhm, all low or all high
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

* six cores, each loaded by its reference and read at the array's ground end
xlow0 vdd 0 pglow0 pglow0 nslow0 rglow0 low0 low1 low2 low3 low4 bias_core
xdlow0 vdd 0 pglow0 vbnlow0 vbclow0 dist
vmlow0 rglow0 0 0
xlow31 vdd 0 pglow31 pglow31 nslow31 rglow31 high0 high1 high2 high3 high4 bias_core
xdlow31 vdd 0 pglow31 vbnlow31 vbclow31 dist
vmlow31 rglow31 0 0
xhigh0 vdd 0 pghigh0 pghigh0 nshigh0 rghigh0 low0 low1 low2 low3 low4 bias_core
xdhigh0 vdd 0 pghigh0 vbnhigh0 vbchigh0 dist
vmhigh0 rghigh0 0 0
xhigh31 vdd 0 pghigh31 pghigh31 nshigh31 rghigh31 high0 high1 high2 high3 high4 bias_core
xdhigh31 vdd 0 pghigh31 vbnhigh31 vbchigh31 dist
vmhigh31 rghigh31 0 0
xtrap0 vdd 0 pgtrap0 pgtrap0 nstrap0 rgtrap0 low0 low1 low2 low3 low4 bias_core
xdtrap0 vdd 0 pgtrap0 vbntrap0 vbctrap0 dist
vmtrap0 rgtrap0 0 0
xtrap31 vdd 0 pgtrap31 pgtrap31 nstrap31 rgtrap31 high0 high1 high2 high3 high4 bias_core
xdtrap31 vdd 0 pgtrap31 vbntrap31 vbctrap31 dist
vmtrap31 rgtrap31 0 0

* supply and trim pins at their levels
.ic v(vdd)={vdd} v(high0)={vdd} v(high1)={vdd} v(high2)={vdd} v(high3)={vdd} v(high4)={vdd}

* pg at vdd, na and nb at 0 V, every inner node at 0 V
.ic v(pglow0)={vdd} v(xlow0.na)=0 v(xlow0.nb)=0 v(xlow0.sense)=0
+ v(xlow0.first)=0 v(xlow0.diode)=0 v(xlow0.bias)=0 v(xlow0.cz)=0 v(xlow0.awake)=0
.ic v(pglow31)={vdd} v(xlow31.na)=0 v(xlow31.nb)=0 v(xlow31.sense)=0
+ v(xlow31.first)=0 v(xlow31.diode)=0 v(xlow31.bias)=0 v(xlow31.cz)=0 v(xlow31.awake)=0

* pg at vdd, na and nb at 0 V, every inner node at vdd
.ic v(pghigh0)={vdd} v(xhigh0.na)=0 v(xhigh0.nb)=0 v(xhigh0.sense)={vdd}
+ v(xhigh0.first)={vdd} v(xhigh0.diode)={vdd} v(xhigh0.bias)={vdd} v(xhigh0.cz)={vdd} v(xhigh0.awake)={vdd}
.ic v(pghigh31)={vdd} v(xhigh31.na)=0 v(xhigh31.nb)=0 v(xhigh31.sense)={vdd}
+ v(xhigh31.first)={vdd} v(xhigh31.diode)={vdd} v(xhigh31.bias)={vdd} v(xhigh31.cz)={vdd} v(xhigh31.awake)={vdd}

* the second operating point near 34 nA
* The mirror load sits at the Vsg of MP1 and MP2, and first where the driver
* sources the kick's current at this pg (about 1.05 V of Vsg at the three
* corners), so the state starts in balance. The two idle sources carry both
* levels to the check of the forced states.
.param trap=0.41 drive=1.05
vtrap traplevel 0 {trap}
vdrive drivelevel 0 {drive}
.ic v(pgtrap0)={vdd-trap} v(xtrap0.na)={trap} v(xtrap0.nb)={trap} v(xtrap0.sense)={vdd}
+ v(xtrap0.first)={vdd-drive} v(xtrap0.diode)={vdd-trap} v(xtrap0.bias)={trap} v(xtrap0.cz)={vdd-drive} v(xtrap0.awake)=0
.ic v(pgtrap31)={vdd-trap} v(xtrap31.na)={trap} v(xtrap31.nb)={trap} v(xtrap31.sense)={vdd}
+ v(xtrap31.first)={vdd-drive} v(xtrap31.diode)={vdd-trap} v(xtrap31.bias)={trap} v(xtrap31.cz)={vdd-drive} v(xtrap31.awake)=0

.control
save vdd traplevel drivelevel i(vmlow0) i(vmlow31) i(vmhigh0) i(vmhigh31) i(vmtrap0) i(vmtrap31)
+ pglow0 pglow31 pghigh0 pghigh31 pgtrap0 pgtrap31
+ xlow0.na xlow31.na xhigh0.na xhigh31.na xtrap0.na xtrap31.na
+ xlow0.nb xlow31.nb xhigh0.nb xhigh31.nb xtrap0.nb xtrap31.nb
+ xlow0.first xlow31.first xhigh0.first xhigh31.first xtrap0.first xtrap31.first
+ xlow0.sense xlow31.sense xhigh0.sense xhigh31.sense xtrap0.sense xtrap31.sense
+ xlow0.awake xlow31.awake xhigh0.awake xhigh31.awake xtrap0.awake xtrap31.awake

* start from the forced states, with no operating point
tran 10n 40u 0 10n uic

* forced pg, na and first of each state
let supply = v(vdd)[0]
let level = v(traplevel)[0]
let drive = v(drivelevel)[0]
let pg_low = supply
let pg_high = supply
let pg_trap = supply - level
let na_low = 0
let na_high = 0
let na_trap = level
let first_low = 0
let first_high = supply
let first_trap = supply - drive

echo "state code final_ua settle_us pg_v na_v nb_v first_v sense_v awake_v"
let failed = 0
let worst = 0
foreach state low high trap
  foreach code 0 31
    * check that the forced state took
    let pg_start = v(pg{$state}{$code})[0]
    let na_start = v(x{$state}{$code}.na)[0]
    let first_start = v(x{$state}{$code}.first)[0]
    if abs(pg_start - pg_$state) gt 0.05 or abs(na_start - na_$state) gt 0.05 or abs(first_start - first_$state) gt 0.05
      echo "lowstart: the $state code $code core started at pg $&pg_start, na $&na_start, first $&first_start"
      quit 1
    end

    * take the final current as the mean of the last 5 us
    let final = -999
    let gate = -999
    let left = -999
    let right = -999
    let first = -999
    let sense = -999
    let awake = -999
    meas tran final avg i(vm{$state}{$code}) from=35u to=40u
    meas tran gate avg v(pg{$state}{$code}) from=35u to=40u
    meas tran left avg v(x{$state}{$code}.na) from=35u to=40u
    meas tran right avg v(x{$state}{$code}.nb) from=35u to=40u
    meas tran first avg v(x{$state}{$code}.first) from=35u to=40u
    meas tran sense avg v(x{$state}{$code}.sense) from=35u to=40u
    meas tran awake avg v(x{$state}{$code}.awake) from=35u to=40u
    if final = -999 or gate = -999 or left = -999 or right = -999 or first = -999 or sense = -999 or awake = -999
      echo "lowstart: the $state code $code core was not measured"
      quit 1
    end
    let final_ua = final*1e6

    * find the last sample outside the 1% band
    let current = i(vm{$state}{$code})
    let outside = (current gt 1.01*final) | (current lt 0.99*final)
    let leaves = vecmax(outside*time)*1e6
    echo "$state $code $&final_ua $&leaves $&gate $&left $&right $&first $&sense $&awake"

    if final le 2e-6
      echo "lowstart: the $state code $code core carries no branch current"
      let failed = 1
    else
      if leaves ge 30
        echo "lowstart: the $state code $code core has not settled by 30 us"
        let failed = 1
      end
    end
    if leaves gt worst
      let worst = leaves
    end

    * show that the kick and the clamp are off in regulation
    echo "sense_v = $&sense"
    echo "awake_v = $&awake"
  end
end
if failed
  quit 1
end
echo "settle_us = $&worst"
.endc
.end
