* StrongARM comparator, PMOS input, with NAND set-reset latch
.subckt comparator inp inn clk clear q qb vdd vss

* clock inverter, rst high resets the latch
* 1/2 um: 0.1 ns edges into the tail and reset gates (about 8 fF)
xmck_n rst clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmck_p rst clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, also the current limit
* Kept weak on purpose (about 75 uA at tt), so the tail node stays near 1.2 V until the
* latch has decided and the pair's gate charge, which kicks both inputs, grows only afterwards.
* 2/0.5 um: 38 uA/um at VSG 1.8 V (tables)
xmtail tail rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica of the integrator output on the VCM side
* The pair kicks both gates alike, but VINT holds the charge on about 1 pF while VCM comes
* through about 100 ohm, so without this the kick became a 1 mV offset and a 5 mV spike on VCM.
* 4.6 kohm (14 squares at 325 ohm) and 1 pF (22 x 22 um at 2 fF/um2) copy that source
xrrep inn inn_rep vss sky130_fd_pr__res_high_po_0p35 l=5
xcrep inn_rep vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* input pair, wells on vdd
* lvt keeps 0.9 V of VSG at 1.62 V with inputs at 0.6 V
* gm/ID 9.4 at L 0.35 (tables): 16 um for 37 uA; 16 x 0.35 um gives 6.5 mV pair sigma (10.9 mV.um)
xmin_p xp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmin_n xn inn_rep tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cross-coupled pair, PMOS from the integration nodes
* lvt so that regeneration starts while the pair is still saturated
* gm/ID 8 at L 0.5 (tables): 7.5 um for 20 uA; 4 um at 2 um2 keeps its offset below the pair's
xmlp_p outp outn xp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlp_n outn outp xn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pair, NMOS to ground
* gm/ID 8 at L 0.35 (tables): 2.1 um for 40 uA; 2/0.3 um for 4 mV device sigma
xmln_p outp outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmln_n outn outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset switches
* 0.42/1 um: a slow reset spreads the kick over 0.5 ns and still ends well inside a phase
xmrx_p xp rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrx_n xn rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmro_p outp rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmro_n outn rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch output buffers, equal load on both sides
* outn rises when inp is the higher input
* 0.42/0.84 um: about 2 fF on each output node
xmbs_n setb outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbs_p setb outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmbr_n rstb outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbr_p rstb outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* set-reset latch, NAND2 and NAND3
* CLEAR (the integrator's reset) holds q low, so the decision that the first conversion cycle
* counts and feeds back is 0, which matches the integrator's start one step below zero. The
* latch would otherwise keep the last decision of the previous row, or an unknown one after
* power-up. The set side carries an always-on third device so both sides pull down alike.
* stacked NMOS at 1.26 um pull down like the 0.84 um NAND2 stacks
* The device gated by the other side's output sits next to the output, and the one gated by
* the pulsed setb or rstb next to ground. In the other order the inner node, left at 0 V by the
* last state, shared its charge with the high output when rstb rose again, and at tt and 125 C
* the latch fell back to its old state (two wrong decisions in a row).
xmclr_n clear_b clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmclr_p clear_b clear vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsa_p1 hold_p setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmsa_p2 hold_p hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmsa_n1 hold_p hold_n sa vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmsa_n2 sa vdd sa2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmsa_n3 sa2 setb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmsb_p1 hold_n rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmsb_p2 hold_n hold_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmsb_p3 hold_n clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmsb_n1 hold_n hold_p sb vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmsb_n2 sb clear_b sb2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmsb_n3 sb2 rstb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* output drivers
* 0.65/1.3 um: 0.3 ns edges into 10 fF of bridge and the phase generator's latch
xmoq_n q hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmoq_p q hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmoqb_n qb hold_p vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmoqb_p qb hold_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

.ends comparator
