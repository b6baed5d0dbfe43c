* Honsar capacitor DAC, one side

.subckt honsar_cdac top a[8] a[7] a[6] a[5] a[4] a[3] a[2] a[1] a[0] b[8] b[7] b[6] b[5] b[4] b[3] b[2] b[1] b[0]
+ in track[3] track[2] track[1] track[0] vref avdd vss

* Halves
* Only half a carries gain units: half b's track lines are tied low, so the gain code gives 0 to 15 units.
xa top a[8] a[7] a[6] a[5] a[4] a[3] a[2] a[1] a[0] in track[3] track[2] track[1] track[0] vref avdd vss
+ honsar_cdac_half
xb top b[8] b[7] b[6] b[5] b[4] b[3] b[2] b[1] b[0] in vss vss vss vss vref avdd vss honsar_cdac_half

* Estimated wire load
* The halves' top-plate grids joined by TopMetal2 straps over their abutting dummy rings, about 80 um in all
* at 0.12 fF/um; the run to the comparator is in the macro's top level.
cwtop top vss 10f

.ends honsar_cdac
