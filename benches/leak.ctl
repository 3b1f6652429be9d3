* leak fit for benches/leak.sp
.control
* fits the summing-node errors in vector errors against the residues in vector residues,
* the first count of each, with an offset, a linear and a cubic term, and takes the leak of
* a cycle through the switched capacitance (4.75 units against Ci's 6); the offset drops
* out of the slope
* A sample that was not read leaves count short of the vectors' length, and no figure.
if count eq length(residues)
  let sums = 0 * vector(9)
  let largest = 0
  let sample = 0
  while sample < count
    let y = residues[sample]
    let e = errors[sample]
    let sums[0] = sums[0] + 1
    let sums[1] = sums[1] + y
    let sums[2] = sums[2] + y^2
    let sums[3] = sums[3] + y^3
    let sums[4] = sums[4] + y^4
    let sums[5] = sums[5] + y^6
    let sums[6] = sums[6] + e
    let sums[7] = sums[7] + e * y
    let sums[8] = sums[8] + e * y^3
    if abs(y) > largest
      let largest = abs(y)
    end
    let sample = sample + 1
  end

  * NORMAL EQUATIONS
  * error = offset + linear y + cubic y^3, solved by Cramer's rule; residues of a single
  * size make the y and y^3 columns alike, and the fit gives no figure
  let n = sums[0]
  let s1 = sums[1]
  let s2 = sums[2]
  let s3 = sums[3]
  let s4 = sums[4]
  let s6 = sums[5]
  let e0 = sums[6]
  let e1 = sums[7]
  let e3 = sums[8]
  let det = n * (s2 * s6 - s4 * s4) - s1 * (s1 * s6 - s4 * s3) + s3 * (s1 * s4 - s2 * s3)
  let scale = n * s2 * s6
  if abs(det) > 1e-9 * scale
    let offset = (e0 * (s2 * s6 - s4 * s4) - s1 * (e1 * s6 - s4 * e3) + s3 * (e1 * s4 - s2 * e3)) / det
    let linear = (n * (e1 * s6 - e3 * s4) - e0 * (s1 * s6 - s4 * s3) + s3 * (s1 * e3 - e1 * s3)) / det
    let cubic = (n * (s2 * e3 - s4 * e1) - s1 * (s1 * e3 - e1 * s3) + e0 * (s1 * s4 - s2 * s3)) / det

    * LEAK
    * The leak of a cycle at residue y is a + b y^2. The row takes it at the largest residue.
    let slope = linear + cubic * largest^2
    let gain_db = 20 * log10(abs(1 / linear))
    let swing_gain_db = 20 * log10(abs(1 / slope))
    let leak_ppm = -1e6 * 4.75 / 6 * slope
    let leak_small_ppm = -1e6 * 4.75 / 6 * linear
    let leak_square_ppm = -1e6 * 4.75 / 6 * cubic
    let leak_incremental_ppm = -1e6 * 4.75 / 6 * (linear + 3 * cubic * largest^2)
    let offset_uv = 1e6 * offset
    let largest_mv = 1000 * largest
    echo "loop_gain_db = $&gain_db"
    echo "swing_gain_db = $&swing_gain_db"
    echo "summing_offset_uv = $&offset_uv"
    echo "residue_largest_mv = $&largest_mv"
    echo "leak_small_ppm = $&leak_small_ppm"
    echo "leak_square_ppm = $&leak_square_ppm"
    echo "leak_incremental_ppm = $&leak_incremental_ppm"
    echo "leak_ppm = $&leak_ppm"
  else
    echo "leak: residues of one size give no fit"
  end
else
  echo "leak: $&count samples read"
end
.endc
