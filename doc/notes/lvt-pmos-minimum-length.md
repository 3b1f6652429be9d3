# No model bin for pfet_01v8_lvt at 0.15 µm

The first integrator netlist stopped with "could not find a valid modelname", because
pfet_01v8_lvt has no bin below L = 0.35 µm.

Fix: every LVT PMOS switch half is drawn at L = 0.35 µm.
