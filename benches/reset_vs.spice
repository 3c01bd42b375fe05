* series re-set: vs is searched until tap 1 to tap 3 spans two sub-pulse spacings.
* the bench must hold nodes tspace_ref (at {tspace} volts) and vddd_ref, and its first rising
* edge of trig must come at 0.3 ns. it leaves vs set and prints vs and vs_found. a search that
* no vs can satisfy prints vs_found = 0 and leaves vs at the end that came nearest.
* every tran makes a new plot, so what must last between runs is kept in variables. a failed
* meas keeps its old value, so each is preset to an edge that never came (tap 3 at 1 s)
.control
set vs_low = 0.3
set vs_found = 1
set tsearch = 1.1e-9

* references
tran 1p 10p
let target = 2*v(tspace_ref)[0]
let half = v(vddd_ref)[0]/2
let top = v(vddd_ref)[0]
set target = $&target
set half = $&half
set vs_high = $&top

* fastest end, vs at vddd
alterparam vs = $vs_high
reset
tran 2p $tsearch
meas tran tap1_fast when v(xtx.xdl.tap1)=$half cross=1
meas tran tap3_fast when v(xtx.xdl.tap3)=$half cross=1
let t_unstarved_ps = (tap3_fast - tap1_fast)*0.5e12
print t_unstarved_ps
let span = tap3_fast - tap1_fast
set span_high = $&span
if span > $target
  echo "series re-set: vs at vddd still spans more than 2T, so no vs reaches T"
  set vs_found = 0
  set vs_best = $vs_high
else

  * slowest end
  alterparam vs = $vs_low
  reset
  tran 2p $tsearch
  let tap1_slow = 0
  let tap3_slow = 1
  meas tran tap1_slow when v(xtx.xdl.tap1)=$half cross=1
  meas tran tap3_slow when v(xtx.xdl.tap3)=$half cross=1
  let span = tap3_slow - tap1_slow
  set span_low = $&span
  if span < $target
    echo "series re-set: vs at its bottom still spans less than 2T, so no vs reaches T"
    set vs_found = 0
    set vs_best = $vs_low
  else

    * six halvings, then two steps of linear interpolation inside the bracket,
    * where the span is close to linear in vs
    set low = $vs_low
    set high = $vs_high
    set step = 0
    repeat 8
      if $step < 6
        let middle = ($low + $high)/2
      else
        let middle = $low + ($high - $low)*($span_low - $target)/($span_low - $span_high)
      end
      set middle = $&middle
      alterparam vs = $middle
      reset
      tran 2p $tsearch
      let tap1_mid = 0
      let tap3_mid = 1
      meas tran tap1_mid when v(xtx.xdl.tap1)=$half cross=1
      meas tran tap3_mid when v(xtx.xdl.tap3)=$half cross=1
      let span = tap3_mid - tap1_mid
      if span > $target
        set low = $middle
        set span_low = $&span
      else
        set high = $middle
        set span_high = $&span
      end
      let next = $step + 1
      set step = $&next
    end
    let best = $low + ($high - $low)*($span_low - $target)/($span_low - $span_high)
    set vs_best = $&best
  end
end
alterparam vs = $vs_best
reset
let vs = $vs_best
let vs_found = $vs_found
print vs
print vs_found
.endc
