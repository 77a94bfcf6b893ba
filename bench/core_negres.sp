core_negres: negative resistance of the core alone at full code
* ==============================================================================
* core_negres.sp -- core negative resistance at 25 MHz, bench bias
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and full-code bias
* ------------------------------------------------------------------------------
* The DAC's sink is replaced by 38.75 uA with the output resistance and
* capacitance of its 31 units.
VDDA  vdda 0 {vdd}
IDAC  idac 0 38.75u
RDAC  idac 0 2meg
CDAC  idac 0 0.15p

* ------------------------------------------------------------------------------
* Core with its crystal pins loaded as on the chip
* ------------------------------------------------------------------------------
XDUT  vdda 0 xin xout idac xo_core
XCIN  xin  0 cap_cmim w=98.3u l=98.3u
XCOUT xout 0 cap_cmim w=98.3u l=98.3u
CPADI xin  0 1p
CPADO xout 0 1p
C0    xin xout 3p

* Injection: a positive current leaves xout and enters xin
IINJ  xout xin dc 0 ac 1

.control
set num_threads=1
save xin xout idac
op
print v(xin) v(xout) v(idac)
ac lin 1 25e6 25e6
let rneg = -real(v(xin) - v(xout))
echo "rneg_ohm = $&rneg"
.endc
.end
