* fujin_detector

.subckt fujin_detector vdd vss rf_in rf_ref vb_hbt col_rf col_ref

* 16 separate units a half: the kit draws one area error an instance, so 16 units give 3.5% pair mismatch
* rf half
xblk_rf rf_in base_rf vss cap_rfcmim w=11.6u l=11.6u wfeed=2u ; 0.2 pF, self-resonant near 94 GHz so the block adds no reactance
xrt_rf base_rf term_rf vss rppd w=22u l=0.6u ; R_T about 10 ohm, sets the junction swing with the drawn feed inductance
xct_rf term_rf vss vss cap_rfcmim w=11.6u l=11.6u wfeed=2u ; C_T resonates with its own feed inductance
xrb_rf vb_hbt base_rf vss rppd w=1u l=0.72u ; R_B 255 ohm, low because its noise sees the stage gain
xrc_rf vdd col_rf vss rppd w=0.5u l=24.3u ; R_C 12.5 kohm, R_C I_C of 0.25 V at tt
xdec_rf col_rf vss cap_cmim w=5u l=5u ; 38 fF, shorts the RF at the collector and keeps the collector pole near 1.6 ns with the array and follower
xq_rf00 col_rf base_rf vss vss npn13G2 Nx=1
xq_rf01 col_rf base_rf vss vss npn13G2 Nx=1
xq_rf02 col_rf base_rf vss vss npn13G2 Nx=1
xq_rf03 col_rf base_rf vss vss npn13G2 Nx=1
xq_rf04 col_rf base_rf vss vss npn13G2 Nx=1
xq_rf05 col_rf base_rf vss vss npn13G2 Nx=1
xq_rf06 col_rf base_rf vss vss npn13G2 Nx=1
xq_rf07 col_rf base_rf vss vss npn13G2 Nx=1
xq_rf08 col_rf base_rf vss vss npn13G2 Nx=1
xq_rf09 col_rf base_rf vss vss npn13G2 Nx=1
xq_rf10 col_rf base_rf vss vss npn13G2 Nx=1
xq_rf11 col_rf base_rf vss vss npn13G2 Nx=1
xq_rf12 col_rf base_rf vss vss npn13G2 Nx=1
xq_rf13 col_rf base_rf vss vss npn13G2 Nx=1
xq_rf14 col_rf base_rf vss vss npn13G2 Nx=1
xq_rf15 col_rf base_rf vss vss npn13G2 Nx=1

* ref half
xblk_ref rf_ref base_ref vss cap_rfcmim w=11.6u l=11.6u wfeed=2u ; 0.2 pF, self-resonant near 94 GHz so the block adds no reactance
xrt_ref base_ref term_ref vss rppd w=22u l=0.6u ; R_T about 10 ohm, sets the junction swing with the drawn feed inductance
xct_ref term_ref vss vss cap_rfcmim w=11.6u l=11.6u wfeed=2u ; C_T resonates with its own feed inductance
xrb_ref vb_hbt base_ref vss rppd w=1u l=0.72u ; R_B 255 ohm, low because its noise sees the stage gain
xrc_ref vdd col_ref vss rppd w=0.5u l=24.3u ; R_C 12.5 kohm, R_C I_C of 0.25 V at tt
xdec_ref col_ref vss cap_cmim w=5u l=5u ; 38 fF, shorts the RF at the collector and keeps the collector pole near 1.6 ns with the array and follower
xq_ref00 col_ref base_ref vss vss npn13G2 Nx=1
xq_ref01 col_ref base_ref vss vss npn13G2 Nx=1
xq_ref02 col_ref base_ref vss vss npn13G2 Nx=1
xq_ref03 col_ref base_ref vss vss npn13G2 Nx=1
xq_ref04 col_ref base_ref vss vss npn13G2 Nx=1
xq_ref05 col_ref base_ref vss vss npn13G2 Nx=1
xq_ref06 col_ref base_ref vss vss npn13G2 Nx=1
xq_ref07 col_ref base_ref vss vss npn13G2 Nx=1
xq_ref08 col_ref base_ref vss vss npn13G2 Nx=1
xq_ref09 col_ref base_ref vss vss npn13G2 Nx=1
xq_ref10 col_ref base_ref vss vss npn13G2 Nx=1
xq_ref11 col_ref base_ref vss vss npn13G2 Nx=1
xq_ref12 col_ref base_ref vss vss npn13G2 Nx=1
xq_ref13 col_ref base_ref vss vss npn13G2 Nx=1
xq_ref14 col_ref base_ref vss vss npn13G2 Nx=1
xq_ref15 col_ref base_ref vss vss npn13G2 Nx=1

.ends fujin_detector
