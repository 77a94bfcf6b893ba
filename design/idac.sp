* ==============================================================================
* idac.sp -- 5-bit binary-weighted NMOS current DAC
* ==============================================================================
.subckt idac VBN B0 B1 B2 B3 B4 IDAC VSS

* ------------------------------------------------------------------------------
* Bit 0, one unit
* ------------------------------------------------------------------------------
* Units copy the bias diode (w=2u l=2u, 1.25 uA at VBN). Each bit's switch is
* an sg13_lv NMOS at the sources, sized with the bit so every unit sees the same
* few-mV drop; B0..B4 come straight from the 1.2 V logic.
* Each switch is one finger, up to 16 um tall, because the extracted netlist
* carries a device for every finger; the drop stays near 1.3 mV at ss_hot.
* The layout's 30 dummy units are shorted to VSS and are not listed here.
XU0_0  IDAC VBN S0 VSS sg13_hv_nmos w=2u l=2u ng=1
XS0    S0   B0  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Bit 1, two units
* ------------------------------------------------------------------------------
XU1_0  IDAC VBN S1 VSS sg13_hv_nmos w=2u l=2u ng=1
XU1_1  IDAC VBN S1 VSS sg13_hv_nmos w=2u l=2u ng=1
XS1    S1   B1  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Bit 2, four units
* ------------------------------------------------------------------------------
XU2_0  IDAC VBN S2 VSS sg13_hv_nmos w=2u l=2u ng=1
XU2_1  IDAC VBN S2 VSS sg13_hv_nmos w=2u l=2u ng=1
XU2_2  IDAC VBN S2 VSS sg13_hv_nmos w=2u l=2u ng=1
XU2_3  IDAC VBN S2 VSS sg13_hv_nmos w=2u l=2u ng=1
XS2    S2   B2  VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Bit 3, eight units
* ------------------------------------------------------------------------------
XU3_0  IDAC VBN S3 VSS sg13_hv_nmos w=2u l=2u ng=1
XU3_1  IDAC VBN S3 VSS sg13_hv_nmos w=2u l=2u ng=1
XU3_2  IDAC VBN S3 VSS sg13_hv_nmos w=2u l=2u ng=1
XU3_3  IDAC VBN S3 VSS sg13_hv_nmos w=2u l=2u ng=1
XU3_4  IDAC VBN S3 VSS sg13_hv_nmos w=2u l=2u ng=1
XU3_5  IDAC VBN S3 VSS sg13_hv_nmos w=2u l=2u ng=1
XU3_6  IDAC VBN S3 VSS sg13_hv_nmos w=2u l=2u ng=1
XU3_7  IDAC VBN S3 VSS sg13_hv_nmos w=2u l=2u ng=1
XS3    S3   B3  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Bit 4, sixteen units
* ------------------------------------------------------------------------------
XU4_0  IDAC VBN S4 VSS sg13_hv_nmos w=2u l=2u ng=1
XU4_1  IDAC VBN S4 VSS sg13_hv_nmos w=2u l=2u ng=1
XU4_2  IDAC VBN S4 VSS sg13_hv_nmos w=2u l=2u ng=1
XU4_3  IDAC VBN S4 VSS sg13_hv_nmos w=2u l=2u ng=1
XU4_4  IDAC VBN S4 VSS sg13_hv_nmos w=2u l=2u ng=1
XU4_5  IDAC VBN S4 VSS sg13_hv_nmos w=2u l=2u ng=1
XU4_6  IDAC VBN S4 VSS sg13_hv_nmos w=2u l=2u ng=1
XU4_7  IDAC VBN S4 VSS sg13_hv_nmos w=2u l=2u ng=1
XU4_8  IDAC VBN S4 VSS sg13_hv_nmos w=2u l=2u ng=1
XU4_9  IDAC VBN S4 VSS sg13_hv_nmos w=2u l=2u ng=1
XU4_10 IDAC VBN S4 VSS sg13_hv_nmos w=2u l=2u ng=1
XU4_11 IDAC VBN S4 VSS sg13_hv_nmos w=2u l=2u ng=1
XU4_12 IDAC VBN S4 VSS sg13_hv_nmos w=2u l=2u ng=1
XU4_13 IDAC VBN S4 VSS sg13_hv_nmos w=2u l=2u ng=1
XU4_14 IDAC VBN S4 VSS sg13_hv_nmos w=2u l=2u ng=1
XU4_15 IDAC VBN S4 VSS sg13_hv_nmos w=2u l=2u ng=1
XS4    S4   B4  VSS VSS sg13_lv_nmos w=16u l=0.13u ng=1
.ends idac
