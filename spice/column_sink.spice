* wide-swing cascode column sink, 3 uA from a 1 uA reference
.subckt column_sink col iref vss

* Every gate sits on iref. The wide top device holds the bottom one near the edge of
* saturation (refmid about 70 mV), and the output stack copies refmid onto outmid, so
* the bottom pair matches while the output stays saturated down to about 0.16 V at tt.

* reference stack
* gm/ID 22 at L 1 (tables): 6.5 um for 1 uA
xreftop iref iref refmid vss sky130_fd_pr__nfet_01v8 w=6.5 l=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
* gm/ID 16 at L 4 (tables): 3 um for 1 uA, long for output resistance and matching
xrefbottom refmid iref vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* gate filter
* The reference stack and the bias generator put about 105 uV on the column at ff_hot, more
* than the output devices and the pixel together. 1 MOhm and 3 pF (about 50 kHz) take most
* of it off the column, and settle in about 15 us at power-up.
xfilter0 iref filter_a vss sky130_fd_pr__res_high_po_0p35 l=250
xfilter1 filter_a filter_b vss sky130_fd_pr__res_high_po_0p35 l=250
xfilter2 filter_b filter_c vss sky130_fd_pr__res_high_po_0p35 l=250
xfilter3 filter_c gate vss sky130_fd_pr__res_high_po_0p35 l=250
xcfilter gate vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* output stack, three copies for 3 uA
xcascode col gate outmid vss sky130_fd_pr__nfet_01v8 w=6.5 l=1 m=3 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmirror outmid gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends column_sink
