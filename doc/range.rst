Model against transistors over the input range
==============================================

``make range`` converts 17 inputs spread over the ±0.7 V differential range in full
conversions (N = 256, M = 16, the conv_full sequence: reset, start at 3 µs, 278 µs of
transient) on transistors at tt, and the real-number model at the same inputs with the block
parameters of tt, and compares the two in lower-step quanta 2·K·Vr1/N, as the agree_conv row
of the short conversions does. It runs outside CI and is not part of ``make test``.

The run below is ``make range`` of 2026-12-22 at commit ddc1438, on the schematic cells
with the drawn integrator's extraction (capacitance only) at tt (1.8 V, 27 C), against the
model model/cicstep_model.sv around rtl/sequencer.sv in Icarus (model/range_tb.sv). The
17 ngspice runs went four side by side, one a core, on cores 4 to 7 (``taskset -c 4,5,6,7``,
one thread each), and the target took about 21 minutes of wall time. The transient analyses
took 4057 s, 0.86 s a cycle on average. doc/range_model.png is drawn from this run's
range.csv by tools/range_plot.py, which marks the miss. A first run at commit cc2f25c,
before the model took the leak's square term and the clip from ota_dc, gave the same codes
and residue-corrected differences within 0.003 quanta.

How the decks are built
-----------------------

range/range.toml includes signoff/cicstep.toml and adds one command bench, range, that runs
``tclsh benches/range.tcl`` under ``signoff sim range/range.toml range --corner tt``. The
script sources benches/model.tcl and uses its procedures unchanged. Each input's deck is
benches/conv_full.sp with its own files written in behind signoff's header and cell netlist
($SIGNOFF_HEADER and $SIGNOFF_NETLIST), as the conv_short bench builds its decks, and with only
its two input sources moved: vinp at 0.8 V + vin/2 and vinn at 0.8 V − vin/2, the common mode
of conv_full.sp (1.025 and 0.575 V for +0.45 V). Each deck runs in a folder of its own. A
trial of the composed deck at +0.45 V on the same commit gave the same upper (145), lower
(−8) and residue-corrected result (450.262 mV) as ``signoff sim signoff/cicstep.toml
conv_full --corner tt``, whose deck signoff composes itself.

After the transistor runs the script runs the seven block decks of benches/model.tcl at tt
(ratio, ota_ac, transfer, leak, offset, comparator_offset, ota_dc) and takes the model's parameters
from them and from nothing else:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Figure at tt in this run
   * - K (DAC2/DAC1 charge, ratio deck on the drawn array)
     - 0.12308
   * - Cin/Cr1
     - 0.999995
   * - OTA DC gain, p2 network
     - 76.17 dB
   * - Slew rate, time constant, Vr1 at the pins (transfer)
     - 18.32 V/µs, 12.32 ns, 0.79953 V
   * - Leak a cycle, a + b·y² (leak deck, residues up to 0.5 V)
     - 122 ppm + 41 ppm/V²·y²
   * - Differential output clip (ota_dc)
     - 0.755 V
   * - Systematic input offset (as the drift a cycle)
     - 0.453 mV
   * - Systematic comparator offset
     - −0.3 mV

The model then converts each input in its own Icarus run with these plusargs, exactly as
the conv_short bench passes them. model/range_tb.sv writes the K word 512 first, the word that
rtl/sequencer_cosim.sv gives the channel in the transistor decks (K = 0.125), because k_reg
has no reset, and the script checks the model's result register against
4096·Qupper + 512·Qlower.

Inputs
------

The inputs start from the grid −0.6871 + 0.0858·i V (i = 0 to 16), which spans the range at
a step that is no whole number of quanta, and each is moved by the fewest 0.1 mV steps (up
first) that put it 0.25 to 0.75 of a nominal quantum (0.78125 mV) above a nominal code
centre (a multiple of 2·0.125·Vr1/N), so that no code hides the analog error. The column
"place" gives that position. Eight inputs stayed on the grid; the other nine moved by 0.1 to
0.2 mV.

What is compared
----------------

For the transistors, Qupper and Qlower are read after done, the result is
(Qupper + 0.125·Qlower)·Vr1/N and the residue-corrected value is
((Qupper + 0.125·Qlower)·Vr1 + 3·(outn − outp))/N with the outputs read at the end of the last
p2, as benches/conversion.ctl and benches/residue.ctl form them (Vr1 = 0.8 V, the nominal K).
For the model, the result is its result register over 4096 (the same formula) and the
residue-corrected value takes 3 times its integrator output after the last p2 in place of
3·(outn − outp).

The difference of the codes is ((Qupper − Qupper,model) + K·(Qlower − Qlower,model))/(2·K), with
the extracted K = 0.12308, as the agree_conv row reads it. The difference of the
residue-corrected values is given in the same quanta, 2·K·Vr1/N = 0.76925 mV. A difference
beyond one quantum, of either, is a model fault and is marked "miss".

Results
-------

Transistor columns are ngspice's, model columns Icarus's; results in mV, differences
(transistors − model) in quanta of 0.76925 mV.

.. csv-table::
   :header: "Input (V)", "Place", "Qupper", "Qlower", "Result", "Residue-corrected", "Model Qupper", "Model Qlower", "Model result", "Model residue-corrected", "Codes (quanta)", "Residue-corrected (quanta)", "Verdict"

   -0.6871, 0.51, -221, 8, -687.500, -687.336, -219, -6, -686.719, -686.995, -1.125, -0.443, miss
   -0.6013, 0.34, -193, 4, -601.562, -601.668, -193, 6, -600.781, -601.088, -1.000, -0.754, met
   -0.5154, 0.29, -165, 0, -515.625, -515.832, -165, 2, -514.844, -515.170, -1.000, -0.861, met
   -0.4299, 0.73, -137, -6, -430.469, -430.391, -137, -4, -429.688, -429.667, -1.000, -0.942, met
   -0.3440, 0.68, -111, 8, -343.750, -343.985, -109, -8, -343.750, -343.751, -0.125, -0.304, met
   -0.2581, 0.63, -83, 4, -257.812, -258.121, -83, 4, -257.812, -257.741, +0.000, -0.494, met
   -0.1723, 0.46, -55, -2, -172.656, -172.374, -55, 0, -171.875, -171.927, -1.000, -0.581, met
   -0.0865, 0.28, -27, -6, -86.719, -86.627, -27, -4, -85.938, -86.110, -1.000, -0.672, met
   -0.0005, 0.36, -1, 8, 0.000, -0.162, -1, 8, 0.000, -0.049, +0.000, -0.147, met
   +0.0849, 0.67, 27, 2, 85.156, 85.133, 27, 2, 85.156, 85.403, +0.000, -0.351, met
   +0.1708, 0.62, 55, -2, 171.094, 170.971, 55, -2, 171.094, 171.317, +0.000, -0.450, met
   +0.2567, 0.58, 83, -6, 257.031, 256.812, 83, -6, 257.031, 257.233, +0.000, -0.548, met
   +0.3425, 0.40, 109, 6, 342.969, 343.142, 109, 6, 342.969, 343.155, +0.000, -0.017, met
   +0.4284, 0.35, 137, 2, 428.906, 428.978, 137, 2, 428.906, 429.061, +0.000, -0.108, met
   +0.5143, 0.30, 165, -2, 514.844, 514.751, 165, -2, 514.844, 514.975, +0.000, -0.292, met
   +0.5998, 0.74, 193, -8, 600.000, 600.155, 193, -6, 600.781, 600.496, -1.000, -0.444, met
   +0.6857, 0.70, 219, 6, 686.719, 686.497, 219, 6, 686.719, 686.501, +0.000, -0.005, met

Misses
------

One of the 17 inputs is a model fault by the one-quantum bound:

- **−0.6871 V: the codes differ by −1.125 quanta.** The transistors gave Qupper = −221 and
  Qlower = +8 (−687.500 mV), the model −219 and −6 (−686.719 mV). The residue-corrected
  values differ by −0.443 quanta (−687.336 against −686.995 mV).

Where the two step-1 counts differ by 2, the lower count must make up 2/K = 16.25 counts,
and a difference of Qlower is even, so it reads either −0.125 quanta (16 counts, as at
−0.3440 V) or −1.125 quanta (14 counts, as here), whichever side of a step-2 decision the
residues fall on. The miss stays a miss: nothing in this run shows that the model would
give the transistors' code.

Observations
------------

- Six more inputs differ by exactly one quantum in the codes (the same Qupper, the
  transistors' Qlower two counts below the model's): at the bound, not beyond it. Nine agree
  exactly, and one differs by −0.125 quanta.
- Every residue-corrected difference is negative, from −0.005 to −0.942 quanta
  (mean −0.436, −0.34 mV): the transistors read below the model over the whole range, the
  closest to the bound at −0.4299 V.
- In the first run, against the input, the transistors' residue-corrected error fits 0.09 mV
  + 0.88 mV/V·vin + 0.031 mV·Qlower (root-mean-square remainder 0.04 mV over the 17
  inputs), the model's 0.45 mV + 0.46 mV/V·vin + 0.005 mV·Qlower (0.01 mV). The model's
  Qlower term is the nominal K of the formula, (0.125 − 0.12308)·Vr1/N = 0.006 mV a count;
  the transistors carry some 0.025 mV a count of Qlower more, about 6.5% of a lower step,
  a smaller offset than the offset bench's 0.45 mV and a larger gain error, none of which
  the model's block parameters hold. This record only measures them; it does not say
  where they come from.
- The residue-corrected values are printed by ngspice to six significant figures, about
  0.001 mV here.

Running it again
----------------

``make range`` builds what it needs, writes the table of this record's rows in
build/range/table.rst, the plot doc/range_model.png (tools/range_plot.py, from
build/signoff/range.sim.range/spec/range/tt/range.csv), and the log in build/range/ and in
the bench folder. ``RANGE_RUN="make range on DATE at COMMIT"`` names the run in the plot's
title, ``RANGE_CPUS`` sets the cores (four at most are used), and
``RANGE_INPUTS="0.2113 -0.5"`` converts only the inputs given, for a trial (it overwrites the
plot too). tests/range.test holds the script's own pieces (the core list, the decks, the
runs side by side with a stand-in ngspice, the table) without transistors.
