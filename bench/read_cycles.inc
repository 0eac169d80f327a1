* needs vh, normal and timeouts from the deck: normal is a time shortly before
* the falling clk of a cycle that every comparator decides, timeouts holds such
* times for cycles that done20 skips
* A failed meas keeps its old value and a condition that cannot be evaluated
* counts as false, so each meas is reset to -1 and a result counts only once
* every test on it has passed.

* decision, rising latch to the last done input
let decide_ok = 0
let decide = -1
let latch_rise = -1
meas tran latch_rise when v(latch)=$&vh rise=1 td=$&normal
if latch_rise > normal
  let latch_fall = -1
  meas tran latch_fall when v(latch)=$&vh fall=1 td=$&latch_rise
  if latch_fall > latch_rise
    let decide_ok = 1
    foreach node done0 done1 done2 done3 done4 done5 done6 done7 done8 done9 done10 done11 done12 done13 done14 done15 done16 done17 done18 done19 done20
      let done_rise = -1
      meas tran done_rise when v($node)=$&vh rise=1 td=$&latch_rise
      if done_rise > latch_rise & done_rise < latch_fall
        if done_rise - latch_rise > decide
          let decide = done_rise - latch_rise
        end
      else
        echo "$node does not rise while latch is high from $&latch_rise s"
        let decide_ok = 0
      end
    end
  else
    echo "latch does not fall after its rise at $&latch_rise s"
  end
else
  echo "no rising latch after the time given as normal"
end

* track phase after each cycle that done20 skips
* Only a track phase that starts before the next rising clk belongs to the
* cycle, because a later one would be the next cycle's.
let timeout = -1
let timeout_track = 1
let measured = 0
let n = 0
while n < length(timeouts)
  let start = timeouts[n]
  let clk_fall = -1
  meas tran clk_fall when v(clk)=$&vh fall=1 td=$&start
  if clk_fall > start
    let clk_rise = -1
    let track_rise = -1
    meas tran clk_rise when v(clk)=$&vh rise=1 td=$&clk_fall
    meas tran track_rise when v(track)=$&vh rise=1 td=$&clk_fall
    if clk_rise > clk_fall & track_rise > clk_fall & track_rise < clk_rise
      let done20_peak = -1
      meas tran done20_peak max v(done20) from=$&clk_fall to=$&track_rise
      if done20_peak > -1 & done20_peak < vh
        let track_fall = -1
        meas tran track_fall when v(track)=$&vh fall=1 td=$&track_rise
        if track_fall > track_rise
          if track_rise - clk_fall > timeout
            let timeout = track_rise - clk_fall
          end
          if track_fall - track_rise < timeout_track
            let timeout_track = track_fall - track_rise
          end
          let measured = measured + 1
        else
          echo "track does not fall after its rise at $&track_rise s"
        end
      else
        echo "done20 rises in the cycle from $&clk_fall s, so track does not return on the timeout"
      end
    else
      echo "track does not rise between the falling clk at $&clk_fall s and the next rising clk"
    end
  else
    echo "no falling clk after $&start s"
  end
  let n = n + 1
end

if decide_ok = 1
  let t_done_ps = decide * 1e12
  echo "t_done_ps = $&t_done_ps"
else
  echo "t_done_ps not measured"
end
if measured > 0 & measured = length(timeouts)
  let timeout_ns = timeout * 1e9
  let timeout_track_ns = timeout_track * 1e9
  echo "timeout_ns = $&timeout_ns"
  echo "timeout_track_ns = $&timeout_track_ns"
else
  echo "timeout_ns and timeout_track_ns not measured"
end
