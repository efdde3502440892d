# ccode_step_drift, attempt 1: a PTAT share of about an eighth

Row: ztc_drift, one ccode step at the buffer outputs within 2% of its 27 C
value at -40 and 85 C, at every corner.

Change: xp_ref of 8 units against xp_refd, so the HBTs run an eighth of the
PTAT unit, and xr_vbe of 7 stripes (b=6) in place of 10. The rest of
fujin_ztc was as in commit 3351f8f.

Runs: DC runs of fujin_buffer with the trial fujin_ztc, vbn from a PTAT diode
and the collectors held at their level, tt, slow and fast, by hand, worktree
at commit 3351f8f (design notes, section "Constant trim"). The same deck was
run again with the operating point settled for 30 us instead of 2 us, and the
broken loop was run in an AC scratch deck, by hand, worktree at commit 7a69799.

| | tt | slow | fast |
|---|---|---|---|
| step at -40, 27, 85 C, 2 us settling | 0.594, 0.602, 0.607 mV | 0.433, 0.495, 0.510 mV | 0.704, 0.705, 0.713 mV |
| step change at -40 and 85 C, 2 us settling | -1.3%, +0.9% | -12.4%, +3.1% | -0.05%, +1.1% |
| step change at -40 and 85 C, 30 us settling | -1.9%, +1.0% | -2.5%, +2.9% | +0.1%, +1.2% |
| phase margin of the broken loop, -40 to 85 C | 24 to 34 degrees | 27 to 37 degrees | 20 to 31 degrees |

Result: unmet. The -12.4% at slow was not a lack of headroom. The loop had not
settled within the 2 us of the transient operating point at -40 C, where the
HBT currents read 20 nA in place of about 100 nA. Settled, slow still misses
the row by 0.5 to 0.9%. The 1:8 mirror also put the col pole near the loop's
unity-gain frequency, and the phase margin fell to 20 to 37 degrees.
