* ==============================================================================
* bias.sp -- bench current to NMOS bias voltage VBN
* ==============================================================================
.subckt bias VDDA IBIAS VBN VSS

* ------------------------------------------------------------------------------
* Diode, eight units of 1.25 uA
* ------------------------------------------------------------------------------
* Same unit as the DAC, detector and comparator sinks, so every mirror ratio
* is a count of units. L = 2 um keeps gds low and matching at 0.1 %/unit level.
XD1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XD2 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XD3 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XD4 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XD5 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XD6 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XD7 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XD8 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=2u ng=1

* ------------------------------------------------------------------------------
* Noise filter
* ------------------------------------------------------------------------------
* 200 kohm and 5 pF put the pole at 160 kHz, so the diode's and the bench
* source's noise does not reach the DAC near the 25 MHz carrier.
XRF IBIAS VBN VSS rhigh w=0.5u l=68u b=0
XCF VBN VSS cap_cmim w=58u l=58u
.ends bias
