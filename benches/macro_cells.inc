* Honsar macro cells from their own netlists
* A configuration that supplies a cell drops its copy here, so every deck can include the whole macro.
.include ../spice/honsar_comparator.spice
.include ../build/netlists/honsar_preamp.spice
.include ../build/netlists/honsar_trimdac.spice
.include ../build/netlists/honsar_strongarm.spice
.include ../build/netlists/honsar_srlatch.spice
.include ../build/netlists/honsar_clkbuf.spice
.include ../build/netlists/honsar_tgate.spice
.include ../build/netlists/honsar_vcm.spice
.include ../build/netlists/honsar_cdac_half.spice
.include ../spice/honsar_cdac.spice
.include ../spice/honsar_adc.spice
