Extraction netlist traps
========================

The first klayout-pex netlists of the drawn core simulated, but not as drawn.

- The core ran at 167.4 MHz at tt, code 7, against 188.3 MHz once fixed. Cause: the
  kit's MOS subcircuits add their own estimate of the wiring overlap unless
  ``pre_layout=0`` is given, so the extracted wiring was counted twice. Fix: the
  finishing step of ``layout/pex.py`` writes ``pre_layout=0`` on every MOS line.
- kpex kept layout names (``X$1``) for every device and still exited 0, so the finger
  check and the probes could not find the devices. Cause: its match with the schematic
  failed on three things, the ``.include`` lines it does not read, the recognition texts
  of the tap PCells (which made the taps devices and the substrate a port), and the
  shorted dac dummies. Fix: an inlined schematic, a copy of the GDS without the tap
  texts, and a first pass that adds the dummies to the schematic copy. The finishing
  step now fails if any device keeps a layout name.
- Without ``--blackbox y`` each MIM came out as a 55 fF wiring capacitor rather than a
  cap_cmim device. Fix: MIMs are kept as devices.
- kpex turns every labelled top-level net into a port, so the internal labels of the
  layout became ports. Fix: the layout labels only the nine ports, and the finishing
  step names the probed internal nets from the terminals of matched devices.
