# Clock buffer input stage current

**Seen.** A plain self-biased sg13_lv inverter sized for 2 mS at ss_cold drew about 0.5 mA at tt and 1.2 mA at ff_cold.

**Cause.** At its trip point a self-biased inverter carries a current set by process, supply and temperature, which varied more than tenfold over the corners.

**Fix.** A PMOS current source from an rhigh reference caps the first stage near 90 uA, with a 20 pF MOS bypass on its source. At ss_cold the source enters triode and the stage works as a plain inverter.
