* output clip of benches/ota_dc.sp
.control
* takes the differential output y against the input x of a DC sweep and prints the gain at
* the middle of the sweep and the clip, the smaller output on either side at which the
* incremental gain has fallen to a tenth of it
let points = length(y)
let middle = floor(points / 2)
let gain = abs((y[middle + 1] - y[middle - 1]) / (x[middle + 1] - x[middle - 1]))
let high = 0
let low = 0
let index = middle
while index < points - 1
  if abs((y[index + 1] - y[index]) / (x[index + 1] - x[index])) < gain / 10
    let high = abs(y[index])
    break
  end
  let index = index + 1
end
let index = middle
while index > 0
  if abs((y[index] - y[index - 1]) / (x[index] - x[index - 1])) < gain / 10
    let low = abs(y[index])
    break
  end
  let index = index - 1
end

* A side that never falls to a tenth within the sweep gives no clip.
if high * low > 0
  let clip_v = high
  if low < high
    let clip_v = low
  end
  let gain_db = 20 * log10(gain)
  echo "dc_gain_db = $&gain_db"
  echo "clip_v = $&clip_v"
else
  echo "ota_dc: the gain does not fall to a tenth within the sweep"
end
.endc
