# The leak was measured where the OTA is most linear

The leak bench preloaded one residue of each sign, ±0.15 V at the output, while a
conversion at the full input swings the output to about ±0.5 V. The OTA's gain falls
towards the swing, so the leak row and the model's constant leak both came from the
quietest part of the transfer. At ss_hot the bench gave 152 ppm a cycle.

## Fix

- The bench preloads one input cycle of ±0.5, ±1.0 and ±1.5 V, which leaves about
  ±0.17, ±0.33 and ±0.50 V at the output, and fits the summing-node error with an offset,
  a linear and a cubic term. The leak of a cycle at residue y is then a + b·y².
- The leak row takes a + b·y² at the largest residue. The model takes a and b from the
  same block run at its corner.
- A reset after the sampling file's own circuit had come and gone found no deck from the
  third run on ("No internal deck available"), so the bench alters the two input sources
  in place instead of changing a parameter and resetting.

## Figures

From `signoff sim signoff/cicstep.toml leak --corner ss_hot` and the inl bench at both slow
corners, in the work tree on 2026-12-22 (schematic cells, drawn integrator extracted):

| Corner | a (ppm) | b (ppm/V²) | leak at 0.50 V (ppm) | incremental at 0.50 V (ppm) | inl (mV), before and after |
|---|---|---|---|---|---|
| ss_hot | 107 | 755 | 295 | 672 | 0.221, 0.221 |
| ss_cold | 138 | 16 | 142 | 150 | 0.275, 0.275 |

The leak at the swing is nearly twice the old row's figure at ss_hot and still inside its
420 ppm. The INL hardly moves, because it is set by the K error and the offset, not by the
leak. Six preload runs in place of two cost about 40 s more analysis a corner, in the leak
bench and in the block runs of conv_short and inl.

## At the crossings

The same bench at the crossings (doc/crossings.rst, 2026-12-22) gives 826 to 1872 ppm at
the 0.5 V residue at the three hot crossings, over the leak row's 420 ppm, with the loop
gain down to 52 to 60 dB at the swing. Short conversions of ±0.7 V on transistors still
return the exact codes there. The OTA's output stage at 125 C is not mended yet, and the
misses stand in signoff/pending (crossing_leak_swing, model_clip).
