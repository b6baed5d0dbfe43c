* Honsar comparator

.subckt honsar_comparator inp inn clk trim4 trim3 trim2 trim1 trim0 ibias comp valid avdd vss

* Preamplifier and offset trim
xpreamp inp inn outp outn ibias bias avdd vss honsar_preamp
xtrim outp outn trim4 trim3 trim2 trim1 trim0 bias avdd vss honsar_trimdac

* Latch
* The StrongARM pulls outn low when inp is above inn, and outn sets the SR latch, so comp is 1 for inp > inn.
xstrongarm outp outn clk latchp latchn avdd vss honsar_strongarm
xsrlatch latchn latchp comp compb valid avdd vss honsar_srlatch

* Estimated wire loads
* Preamplifier to latch, about 20 um each at 0.15 fF/um
cwoutp outp vss 3f
cwoutn outn vss 3f
* Latch to SR latch, about 10 um each
cwlatchp latchp vss 1.5f
cwlatchn latchn vss 1.5f

.ends honsar_comparator
