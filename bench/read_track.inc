* needs period, first, count, half and vdiff from read_codes.inc
* Hold-node and input values on a 50 ps grid over the last 1.2 ns of every track
* phase, for the aperture delay, and the track phase widths.
let vhold = v(xadc.vhp) - v(xadc.vhn)
let points = 25
let track_ns = 100
echo "niata-fold track" > track.txt
let rows = count * points
echo "count $&rows" >> track.txt
echo "points $&points" >> track.txt

let n = 0
while n < count
  let edge = first + n * period
  let trise = 0
  let tsample = 0
  meas tran tsample when v(xadc.track)=$&half fall=1 td=$&edge
  let before = tsample - period
  meas tran trise when v(xadc.track)=$&half rise=1 td=$&before
  if trise < before
    echo "track phase of sample $&n not found"
    let track_ns = -1
  end
  let width = (tsample - trise) * 1e9
  if width < track_ns
    let track_ns = width
  end
  let n = n + 1
end
echo "track_ns $&track_ns" >> track.txt
echo "columns index t vin vhold" >> track.txt

let n = 0
while n < count
  let edge = first + n * period
  meas tran tsample when v(xadc.track)=$&half fall=1 td=$&edge
  let j = 0
  while j < points
    let at = tsample - 1.2n + j * 50p
    meas tran vin_at find vdiff at=$&at
    meas tran vhold_at find vhold at=$&at
    echo "$&n $&at $&vin_at $&vhold_at" >> track.txt
    let j = j + 1
  end
  let n = n + 1
end
echo "end" >> track.txt
