* RF source networks at 94 GHz for the detector benches

* 50 ohm source, lumped coupler (pi equivalent of a 50 ohm quarter wave) and L-section match, each of Q 15.
* The L-section takes 50 ohm to the core's input impedance at tt, 9.59 - j4.64 ohm from an AC run of fujin_core
* at 94 GHz (benches/resp.sp prints it as zin_re_ohm and zin_im_ohm): series 41.2 pH, shunt 69.5 fF.
.subckt fujin_rf_network src out
lc src c1 84.7p
rlc c1 cpl 3.33
cc1 src 0 33.9f
rcc1 src 0 750
cc2 cpl 0 33.9f
rcc2 cpl 0 750
cm cpl 0 69.5f
rcm cpl 0 365
lm cpl m1 41.2p
rlm m1 out 1.62
.ends fujin_rf_network

* drive: a 50 ohm source of open-circuit amplitude v(env) at 94 GHz
.subckt fujin_rf_drive env out
bsrc s 0 v=v(env)*sin(2*pi*94e9*time)
rsrc s src 50
xnet src out fujin_rf_network
.ends fujin_rf_drive

* replica: the identical network, terminated in 50 ohm at its far end
.subckt fujin_rf_dummy out
rsrc src 0 50
xnet src out fujin_rf_network
.ends fujin_rf_dummy

* available power: open-circuit voltage and short-circuit current of copies driven with 1 V (AC only)
.subckt fujin_rf_probe oc
vac s 0 dc 0 ac 1
rsrc s src 50
xnet src oc fujin_rf_network
vac2 s2 0 dc 0 ac 1
rsrc2 s2 src2 50
xnet2 src2 sc fujin_rf_network
vsc sc 0 dc 0
.ends fujin_rf_probe
