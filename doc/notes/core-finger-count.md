# Core finger count

**Seen.** As first written, the core's schematic had a 40-finger NMOS, an 80-finger PMOS and a bypass of 22 ten-finger MOS capacitors. Magic extracts one device for every gate finger, so the drawn core would have carried about 350 devices against 8 instances, and the search and whole-circuit benches, which spend most of their time evaluating transistors, would have grown about four times.

**Cause.** The finger counts were chosen for gate resistance alone, with no regard to the extracted netlist that signoff simulates.

**Fix.** The stack uses 12 and 24 fingers of 33.5 um, which still keeps every point of the diffusion within 20 um of a tie and the gate resistance small against 1/gm at 25 MHz. The bypass is 20 fingers of 34 um by 29 um under four MIM plates (about 120 pF), and the mirror and the DAC switches are one finger each. The extracted core carries 66 devices. The search at tt took 776 s of wall time in CI, among seven other runs, against 453 s of CPU time on the schematic.
