* needs period, first, count, half, vhold, first_sample, pair_first, pair_count
* and $tranplot, with the tran plot current
* Each pair sample's held differential 0.3 ns after the hold edge and at the
* rising comparator clock, its fine signals there, and the front-end copy's
* fine signals at the same held inputs and 1 mV of vd above them. The copy is
* the circuit of front_op.sp, which the control block loads after the
* transient; the tran plot stays current for the measurements.

* fine signals, inputs of the fine comparators
let fine0 = v(xadc.r0) - v(xadc.r16)
let fine1 = v(xadc.r1) - v(xadc.r17)
let fine2 = v(xadc.r2) - v(xadc.r18)
let fine3 = v(xadc.r3) - v(xadc.r19)
let fine4 = v(xadc.r4) - v(xadc.r20)
let fine5 = v(xadc.r5) - v(xadc.r21)
let fine6 = v(xadc.r6) - v(xadc.r22)
let fine7 = v(xadc.r7) - v(xadc.r23)
let fine8 = v(xadc.r8) - v(xadc.r24)
let fine9 = v(xadc.r9) - v(xadc.r25)
let fine10 = v(xadc.r10) - v(xadc.r26)
let fine11 = v(xadc.r11) - v(xadc.r27)
let fine12 = v(xadc.r12) - v(xadc.r28)
let fine13 = v(xadc.r13) - v(xadc.r29)
let fine14 = v(xadc.r14) - v(xadc.r30)
let fine15 = v(xadc.r15) - v(xadc.r31)

echo "niata-fold dynamic" > dynamic.txt

* copy against the macro at the macro's own operating point
* A failed operating point leaves the last plot current, whose vectors are
* then longer than one point. Gmin stepping at once saves a quarter of each
* operating point of the whole converter. The macro's held inputs and fine
* signals pass to the copy's circuit as variables, which belong to no plot.
option noopiter
op
if length(v(xadc.vhp)) <> 1
  echo "Error: no operating point for the front-end check"
  quit 1
end
let macro_fine = vector(16)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let m = $k + 16
  set other = "$&m"
  let macro_fine[$k] = v(xadc.r$k) - v(xadc.r$other)
end
let macro_vhp = v(xadc.vhp)
let macro_vhn = v(xadc.vhn)
set macro_fine = ( $&macro_fine )
set macro_vhp = "$&macro_vhp"
set macro_vhn = "$&macro_vhn"
destroy $curplot
setplot $tranplot

* the front end alone, from here on the current circuit
source front_op.sp
alter vfront_p dc = $macro_vhp
alter vfront_n dc = $macro_vhn
op
if length(v(xfront.r0)) <> 1
  echo "Error: no operating point of the front-end copy at the macro's own"
  quit 1
end
* one value at a time, since compose would read a negative value as a
* subtraction from the one before it
let macro_fine = vector(16)
let j = 0
foreach value $macro_fine
  set index = "$&j"
  let macro_fine[$index] = $value
  let j = j + 1
end
if j <> 16
  echo "Error: the macro's fine signals did not pass to the copy's circuit"
  quit 1
end
let static = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let m = $k + 16
  set other = "$&m"
  let gap = abs(macro_fine[$k] - v(xfront.r$k) + v(xfront.r$other))
  if gap > static
    let static = gap
  end
end
let static_mv = static * 1e3
echo "static_mv $&static_mv" >> dynamic.txt
destroy $curplot
setplot $tranplot

* pair samples in this run
let lowest = pair_first - first_sample
if lowest < 0
  let lowest = 0
end
let highest = pair_first + pair_count - first_sample
if highest > count
  let highest = count
end
let rows = highest - lowest
if rows < 0
  let rows = 0
end
echo "pair_first $&pair_first" >> dynamic.txt
echo "pair_count $&pair_count" >> dynamic.txt
echo "step 0.001" >> dynamic.txt
echo "count $&rows" >> dynamic.txt
echo -n "columns index t_hold t_eval hold_early hold_eval vhp vhn" >> dynamic.txt
foreach kind fine dc up
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    echo -n " $kind$k" >> dynamic.txt
  end
end
echo "" >> dynamic.txt

let n = lowest
while n < highest
  let edge = first + n * period
  let tsample = -1
  meas tran tsample when v(xadc.track)=$&half fall=1 td=$&edge
  if abs(tsample - edge - period / 2) > period / 2
    echo "Error: no hold edge for sample $&n"
    quit 1
  end
  let teval = -1
  meas tran teval when v(xadc.latch)=$&half rise=1 td=$&tsample
  if abs(teval - tsample - period / 2) > period / 2
    echo "Error: no comparator clock after the hold edge of sample $&n"
    quit 1
  end
  let tearly = tsample + 0.3n
  let hold_early = 1e3
  let hold_eval = 1e3
  let held_p = 1e3
  let held_n = 1e3
  meas tran hold_early find vhold at=$&tearly
  meas tran hold_eval find vhold at=$&teval
  meas tran held_p find v(xadc.vhp) at=$&teval
  meas tran held_n find v(xadc.vhn) at=$&teval
  if abs(hold_early) + abs(hold_eval) + abs(held_p) + abs(held_n) > 100
    echo "Error: held values of sample $&n not measured"
    quit 1
  end
  echo -n "$&n $&tsample $&teval $&hold_early $&hold_eval $&held_p $&held_n" >> dynamic.txt
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let value = 1e3
    meas tran value find fine$k at=$&teval
    if abs(value) > 100
      echo "Error: fine signal $k of sample $&n not measured"
      quit 1
    end
    echo -n " $&value" >> dynamic.txt
  end

  * copy at the held inputs, then 1 mV of vd above
  set sample = "$&n"
  alter vfront_p dc = held_p
  alter vfront_n dc = held_n
  op
  if length(v(xfront.r0)) <> 1
    echo "Error: no operating point of the front-end copy for sample $sample"
    quit 1
  end
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let m = $k + 16
    set other = "$&m"
    let value = v(xfront.r$k) - v(xfront.r$other)
    echo -n " $&value" >> dynamic.txt
  end
  destroy $curplot
  setplot $tranplot
  alter vfront_p dc = held_p + 0.5m
  alter vfront_n dc = held_n - 0.5m
  op
  if length(v(xfront.r0)) <> 1
    echo "Error: no operating point of the front-end copy for sample $sample"
    quit 1
  end
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let m = $k + 16
    set other = "$&m"
    let value = v(xfront.r$k) - v(xfront.r$other)
    echo -n " $&value" >> dynamic.txt
  end
  echo "" >> dynamic.txt
  destroy $curplot
  setplot $tranplot
  let n = n + 1
end
echo "end" >> dynamic.txt
