* leak fit for benches/leak.sp
.control
* fits the summing-node errors in vector errors against the residues in vector residues,
* the first count of each, and takes the leak of a cycle from the slope through the
* switched capacitance (4.75 units against Ci's 6); the offset drops out of the slope
* A sample that was not read leaves count short of the vectors' length, and no figure.
if count eq length(residues)
  let sum_y = 0
  let sum_s = 0
  let sum_yy = 0
  let sum_ys = 0
  let sample = 0
  while sample < count
    let sum_y = sum_y + residues[sample]
    let sum_s = sum_s + errors[sample]
    let sum_yy = sum_yy + residues[sample] * residues[sample]
    let sum_ys = sum_ys + residues[sample] * errors[sample]
    let sample = sample + 1
  end
  let slope = (count * sum_ys - sum_y * sum_s) / (count * sum_yy - sum_y * sum_y)
  let gain_db = 20 * log10(abs(1 / slope))
  let leak_ppm = -1e6 * 4.75 / 6 * slope
  let offset_uv = 1e6 * (sum_s - slope * sum_y) / count
  echo "loop_gain_db = $&gain_db"
  echo "summing_offset_uv = $&offset_uv"
  echo "leak_ppm = $&leak_ppm"
else
  echo "leak: $&count samples read"
end
.endc
