# Input pair at minimum length: the model moves, inl does not catch it

The planted fault tests/faults/input_pair_length.patch draws the OTA's input pair M1 and
M2 at 0.35 um, the kit's minimum for pfet_01v8_lvt and the symbol's default, in place of
4 um. The inl bench was run on a patched copy with `signoff sim signoff/cicstep.toml inl`
at both slow corners on 2026-12-21 (block runs on the schematic cells and the drawn array,
then the model).

| Corner | OTA gain (dB) | Leak (ppm a cycle) | inl (mV) |
|---|---|---|---|
| ss_hot, design | 74.6 | 152 | 0.208 |
| ss_hot, fault | 59.2 | 883 | 0.387 |
| ss_cold, fault | 64.5 | 471 | 0.262 |

The short pair loads the folding nodes, so the gain falls by 10 to 15 dB and the leak
rises five to six times, and the model's INL nearly doubles. It stays inside the 0.8 mV
row, because the leak of a first-order incremental loop bends the transfer by about
0.4 mV per 1e-3 of leak a cycle. A pair short enough to reach 0.8 mV does not exist in
the kit. The fault is therefore a listed miss of spec:inl in signoff/pending, and a
second entry holds the same patch to spec:ota_gain, which it fails at both slow corners.
