* Calibration comparator

.subckt comp sense sense_ref strobe cmp vdd vss

* Clock driver
XMclock_p strobe_n strobe vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2     ; switches the tail, resets and dummies with 0.1 ns edges
XMclock_n strobe_n strobe vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* Input isolation
* The sensor's node is high impedance and sense_ref is not, so the pair's
* kickback would land on sense alone and shift the threshold by about 100 mV.
* Each gate sits behind its own resistor and capacitor instead, which keeps
* the kick equal on both gates until the latch has decided.
XRsense sense gate_sense vss rppd w=0.5u l=96u                        ; 49 kohm, slow against the sub-ns decision
XRref sense_ref gate_ref vss rppd w=0.5u l=96u
XCsense gate_sense vss cap_cmim w=3u l=3u                             ; 14 fF, small to limit the load on sense
XCref gate_ref vss cap_cmim w=3u l=3u

* Kickback dummies
XMdummy_sense strobe_n gate_sense strobe_n vdd sg13_lv_pmos w=6u l=0.3u ng=6   ; 3/4 of the input device cancels the common-mode kick
XMdummy_ref strobe_n gate_ref strobe_n vdd sg13_lv_pmos w=6u l=0.3u ng=6

* Tail switch
XMtail tail strobe_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=12         ; small drop, so the pair keeps its overdrive at 1.14 V

* Input pair
XMinput_sense drain_sense gate_sense tail vdd sg13_lv_pmos w=8u l=0.3u ng=8   ; 2.4 um2 gives 2.0 mV pair sigma
XMinput_ref drain_ref gate_ref tail vdd sg13_lv_pmos w=8u l=0.3u ng=8

* Latch
XMlatch_p_sense out_sense out_ref drain_sense vdd sg13_lv_pmos w=2u l=0.13u ng=2
XMlatch_p_ref out_ref out_sense drain_ref vdd sg13_lv_pmos w=2u l=0.13u ng=2
XMlatch_n_sense out_sense out_ref vss vss sg13_lv_nmos w=2u l=0.13u ng=2      ; fast regeneration, offset divided by the pair's gain
XMlatch_n_ref out_ref out_sense vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* Reset switches
XMreset_drain_sense drain_sense strobe_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; clears the nodes in well under a cycle
XMreset_drain_ref drain_ref strobe_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMreset_out_sense out_sense strobe_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMreset_out_ref out_ref strobe_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Output inverters
XMclear_n clear_n out_sense vss vss sg13_lv_nmos w=1u l=0.13u ng=1    ; low threshold, so the slow rising output trips them early
XMclear_p clear_n out_sense vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMset_n set_n out_ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMset_p set_n out_ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* Set-reset latch
XSRset cmp set_n cmp_n vdd vss sg13g2_nand2_1
XSRclear cmp_n clear_n cmp vdd vss sg13g2_nand2_1

* Estimated route to the logic
Croute_cmp cmp vss 20f

.ends
