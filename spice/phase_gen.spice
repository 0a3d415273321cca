* non-overlapping phase generator with early and late phases
.subckt phase_gen clk run flip d p1 p2 p1d p1d_b sin sin_b sref sref_b dp dp_b dn dn_b
+ cmp vdd vss

* clock input
xckb clk ckb vdd vss phase_gen_inv
xck ckb ck vdd vss phase_gen_inv

* flip and d latches
* Both move a few ns after the rising edge, before late phase 2 has fallen, so they
* pass only while f2 says that late phase 2 is low. This keeps runts off sin, sref, dp and dn.
xf2b f2 f2b vdd vss phase_gen_inv
xflip_latch flip f2 f2b flip_q flip_qb vdd vss phase_gen_latch
xd_latch d f2 f2b d_q d_qb vdd vss phase_gen_latch

* phase 1, held on while run is low
* run gates the clock term only, so p1 still waits for f2 when run falls right after a phase 2.
xck_run ckb run ck_run vdd vss phase_gen_nand2
xn1 ck_run f2 n1 vdd vss phase_gen_nand2
xe1 n1 e1 vdd vss phase_gen_inv

* phase 2, only while run is high
xn2 ckb run f1 n2 vdd vss phase_gen_nand3
xe2 n2 e2 vdd vss phase_gen_inv

* late phases
* 46 kohm and 25 fF: late edges 1.2 to 2.6 ns after the early ones over the corners
xlag1 e1 l1b vdd vss phase_gen_delay rlen=50 cside=3.5
xl1 l1b l1 vdd vss phase_gen_inv
xlag2 e2 l2b vdd vss phase_gen_delay rlen=50 cside=3.5
xl2 l2b l2 vdd vss phase_gen_inv

* non-overlap feedback, high once the late phase has been low for the gap
* 88 kohm and 32 fF: 2.3 to 4.6 ns between phase groups over the corners
xgap1 l1 f1 vdd vss phase_gen_delay rlen=95 cside=4
* 88 kohm and 65 fF: the longer gap before phase 1 is the comparator's decision time
xgap2 l2 f2 vdd vss phase_gen_delay rlen=95 cside=5.7

* comparator clock
* It rises with the late-phase delay after CLK, once early phase 2 has released Cint, and
* falls when f2 starts phase 1, which puts OTA B in unity gain and pulls VINT to VCM, so
* the comparator decides in the gap before phase 1. f2 stays high while run is low, so the
* comparator does not clock then: in the unity-gain hold its kick would pass through OTA
* B's feedback switch and Cs into VCDS just as SH or AZ opens.
xck_lag ck ck_lag_b vdd vss phase_gen_delay rlen=50 cside=3.5
xck_late ck_lag_b ck_late vdd vss phase_gen_inv
xcmp_n f2b ck_late cmp_n vdd vss phase_gen_nand2
* 0.65/1.6 um: 0.2 ns edges into the comparator clock input and wire (about 15 fF)
xcmp_drive cmp_n cmp vdd vss phase_gen_inv wn=0.65 wp=1.6

* output selection, active low
xsel_p1d l1 vdd p1d_n vdd vss phase_gen_nand2
xsel_sin l2 flip_q l1 flip_qb sin_n vdd vss phase_gen_aoi22
xsel_sref l1 flip_q l2 flip_qb sref_n vdd vss phase_gen_aoi22
xsel_dp l2 d_q dp_n vdd vss phase_gen_nand2
xsel_dn l2 d_qb dn_n vdd vss phase_gen_nand2

* line drivers
* phases 1 and 2 switch NMOS only, so they need no complement
xdrv_p1 n1 p1 vdd vss phase_gen_inv wn=1 wp=2.5
xdrv_p2 n2 p2 vdd vss phase_gen_inv wn=1 wp=2.5
xdrv_p1d p1d_n p1d p1d_b vdd vss phase_gen_driver
xdrv_sin sin_n sin sin_b vdd vss phase_gen_driver
xdrv_sref sref_n sref sref_b vdd vss phase_gen_driver
xdrv_dp dp_n dp dp_b vdd vss phase_gen_driver
xdrv_dn dn_n dn dn_b vdd vss phase_gen_driver

.ends phase_gen


* cells of the phase generator

.subckt phase_gen_inv a y vdd vss wn=0.42 wp=1
* default 0.42/1 um: minimum NMOS, PMOS 2.4x for equal edges
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_gen_inv

.subckt phase_gen_nand2 a b y vdd vss
* stacked NMOS at 0.84 um pull down as fast as the 1 um PMOS pulls up
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends phase_gen_nand2

.subckt phase_gen_nand3 a b c y vdd vss
* three stacked 1.26 um NMOS pull down like one 0.42 um device
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends phase_gen_nand3

.subckt phase_gen_aoi22 a1 a2 b1 b2 y vdd vss
* y = not(a1 a2 + b1 b2), stacks at twice the inverter widths
xna1 y a1 na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna2 na a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb1 y b1 nb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb2 nb b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa1 top a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa2 top a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb1 y b1 top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb2 y b2 top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends phase_gen_aoi22

.subckt phase_gen_latch d en enb q qb vdd vss
* Transparent while en is high. The input gate overdrives a weak keeper (L 1 um) that is
* always on, so x is never left floating while the gate turns off.
xin_n d en x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xin_p d enb x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqb x qb vdd vss phase_gen_inv
xq qb q vdd vss phase_gen_inv
* keeper from qb back onto x
xkeep_n x qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_p x qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends phase_gen_latch

.subckt phase_gen_delay a y vdd vss rlen=10 cside=5
* inverting RC delay; poly and MIM spread less over the corners than gate delays
* rlen and cside in um, 325 ohm per square at 0.35 um width, 2 fF/um2
xr a rc vss sky130_fd_pr__res_high_po_0p35 l={rlen}
xc rc vss sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
* wire estimate
cw rc vss 2f
xout rc y vdd vss phase_gen_inv
.ends phase_gen_delay

.subckt phase_gen_driver xb y yb vdd vss
* 1/2.5 um: 0.2 ns edges into 40 fF of switch gates and wire
xy xb y vdd vss phase_gen_inv wn=1 wp=2.5
* 0.84/2 um pre-inverter keeps the complement within 80 ps of y
xpre xb x vdd vss phase_gen_inv wn=0.84 wp=2
xyb x yb vdd vss phase_gen_inv wn=1 wp=2.5
.ends phase_gen_driver
