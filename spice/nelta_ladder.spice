.subckt nelta_ladder VREFP VREFN VSSA T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31

* END SEGMENTS
* The first segment and the top end segment set the span and the offset of the string,
* so that each tap sits where the converter's slices, at their production codes, decide
* for an input at the ideal threshold. This takes up the track-and-hold's gain and offset
* and the slices' own systematic offset in the core, as the converter sees them at the
* latch edge at tt. There is no bottom end segment, since the taps must sit below their
* equal-segment positions at the bottom of the range.
Xrtop top VREFP VSSA sky130_fd_pr__res_high_po w=80 l=1.91 $ about 13 ohm, 0.52 segment

* 32 SEGMENTS
* 25 ohm each (w=40 l=1.78) but the first, 1 mA from the references. The slices' release and latch
* kick the taps together, and the string's slowest mode, about R C / pi^2 of the whole
* ladder, has to settle before the latch edge. With 100 ohm segments it was 0.37 ns,
* and mid-scale taps still sat 2 mV to 3 mV high at the latch.
Xr1 VREFN T1 VSSA sky130_fd_pr__res_high_po w=40 l=1.14 $ about 20 ohm, 0.8 segment
Xr2 T1 T2 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr3 T2 T3 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr4 T3 T4 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr5 T4 T5 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr6 T5 T6 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr7 T6 T7 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr8 T7 T8 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr9 T8 T9 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr10 T9 T10 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr11 T10 T11 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr12 T11 T12 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr13 T12 T13 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr14 T13 T14 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr15 T14 T15 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr16 T15 T16 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr17 T16 T17 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr18 T17 T18 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr19 T18 T19 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr20 T19 T20 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr21 T20 T21 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr22 T21 T22 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr23 T22 T23 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr24 T23 T24 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr25 T24 T25 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr26 T25 T26 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr27 T26 T27 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr28 T27 T28 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr29 T28 T29 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr30 T29 T30 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr31 T30 T31 VSSA sky130_fd_pr__res_high_po w=40 l=1.78
Xr32 T31 top VSSA sky130_fd_pr__res_high_po w=40 l=1.78

.ends nelta_ladder
