.subckt laibex_ota inp inn out iref settle vdd vdd_tail vss

* BIAS REFERENCE
* the bias block sinks 1 uA from iref
XM1 iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt l=8 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* Tail 8 uA. W/L of 16 keeps V_DSAT low at ss_cold, and 8 um of length
* holds its output conductance, which sets the tail headroom's 1% fall and the
* common-mode gain left after the balance.
XM2 tail iref vdd_tail vdd sky130_fd_pr__pfet_01v8_lvt l=8 w=128 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86

* INPUT PAIR
* 450 um^2 a side, the yield search's winner, for the output offset
* W/L of 50 for weak inversion
* four fingers a side for the ABBA and BAAB rows
XM3 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt l=3 w=150 nf=4 ad=21.75 as=32.625 pd=151.16 ps=226.74
XM4 stage1 inp tail tail sky130_fd_pr__pfet_01v8_lvt l=3 w=150 nf=4 ad=21.75 as=32.625 pd=151.16 ps=226.74

* MIRROR LOAD
* The load is degenerated to cut its flicker noise, which otherwise exceeds
* the pair's. The load, the push copy and the pull are all lvt, so the mirror
* node comes down to the pull's gate and stage1 rests on it at every corner.
* The drop across each resistor and the pull's extra V_GS over the load are
* both near 55 mV and both proportional to absolute temperature, so the
* balance holds from 0 to 70 C. Trim the balance with the resistor length.
XM5 mirror mirror load_diode vss sky130_fd_pr__nfet_01v8_lvt l=10 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XM6 stage1 mirror load_output vss sky130_fd_pr__nfet_01v8_lvt l=10 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* about 14 kOhm each
XR1 load_diode vss vss sky130_fd_pr__res_high_po w=1 l=42
XR2 load_output vss vss sky130_fd_pr__res_high_po w=1 l=42

* CLASS-AB PUSH MIRROR
* quarter copy of the diode side at the same density, 1 uA
XM7 push mirror copy_source vss sky130_fd_pr__nfet_01v8_lvt l=10 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* four times XR1
XR3 copy_source vss vss sky130_fd_pr__res_high_po w=1 l=168
* 1 uA diode, same size as XM1
XM8 push push vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* OUTPUT STAGE
* push 3 times its diode, 3 uA quiescent
XM9 out push vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
* The pull runs at about four times the load's density, near the edge of weak
* inversion, so it keeps V_DS above V_DSAT at the 0.15 V bottom of the swing.
XM10 out stage1 vss vss sky130_fd_pr__nfet_01v8_lvt l=8 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* MILLER COMPENSATION
* about 3 pF, top plate on stage1 and bottom plate on the driven output
XCC stage1 out sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* SETTLE HOLD-OFF
* While settle is high the output switch holds out at VCM, so both output
* devices are turned off instead of fighting it.
XM11 stage1 settle vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 push settle_bar vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inverter
XM13 settle_bar settle vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14 settle_bar settle vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends laibex_ota
