# Integrator layout: rule and script slips

These were met while drawing the core, each caught by Magic's full DRC or by LVS.

- Vias drawn exactly as wide as their wires broke the enclosure rules (via.5a, met3.4,
  met4.3), 926 errors in all. The landings now widen the metal around each via.
- The top-plate pads are 4.7 µm wide, so metal4 within 0.4 µm of them counts as near wide
  metal (met4.5b). Up-tracks at 0.7 µm pitch ended 0.35 µm from the next column's pad. The
  column pitch and the track pitches now leave 0.45 µm.
- Metal3 that does not surround a MIM must stay 1.34 µm from it (capm.11), so the first
  downward track of a channel starts 1.4 µm from the cap.
- The array was once painted before the top cell was loaded, so it went into Magic's
  unnamed cell and LVS found no MIM at all. The script now loads the top cell before
  drawing the array.
