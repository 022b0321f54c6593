* cml_tap -- substrate tap: one ptap1 ties the p-substrate (sub!) to VEE.
* Hand-written reference schematic for LVS. VCC and VB only pass through on the rails/track.
.SUBCKT cml_tap VB VCC VEE
RT1 VEE sub! ptap1 w=0.78u l=0.78u
.ENDS
