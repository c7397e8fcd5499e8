.subckt amplitude_clamp ip in qp qn core_en vb vb_ptat vdd vss

* SHIFT CURRENT
* The shift is the beta multiplier's current, which rises about 1.6 times from -40 to 85 C,
* through rsil, which rises 1.39 times. The clamps then start about 0.13 V above vdd at -40 C, where
* the tank has the most current to spare, and 0.27 V above it at 85 C, where the lowest band
* has the least. A shift that follows only the device threshold held the lowest band at
* fast MOS, slow passives, 1.32 V and 85 C to 137 mV across the tank
* (a hand run of the crossing deck of bd352b8).
XMsink_shift mirror vb_ptat vss vss sg13_lv_nmos w=8u l=1u ng=2 ; 2x the beta multiplier diode, 100 uA
XMmirror mirror mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ; long for matching
XMsource gate mirror vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ; 1:1 with XMmirror
XRshift gate replica vss rsil w=0.5u l=140u b=0 ; about 2 kohm, +3100 ppm/K
XMsink_back replica vb_ptat vss vss sg13_lv_nmos w=8u l=1u ng=2 ; takes the shift current back, so the replica keeps its own

* REPLICA
* The replica is a clamp device at its threshold current density, so the clamps start to
* conduct where a tank node passes vdd by the shift alone, over process.
XMreplica replica replica vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; 6 uA/um at 25 uA
XMsink_rep replica vb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; half the vb_det diode, 25 uA

* CLAMPS
* Each tank node is the source of its clamp while it peaks above vdd and pours the core's excess
* current into vdd, so no node passes the kit's 1.6 V rating at 1.32 V. Wider clamps bring more
* gate charge onto the common gate and clamped no harder.
XMclamp_ip vdd gate ip vdd sg13_lv_pmos w=64u l=0.13u ng=4 ; 16x the replica
XMclamp_in vdd gate in vdd sg13_lv_pmos w=64u l=0.13u ng=4 ; 16x the replica
XMclamp_qp vdd gate qp vdd sg13_lv_pmos w=64u l=0.13u ng=4 ; 16x the replica
XMclamp_qn vdd gate qn vdd sg13_lv_pmos w=64u l=0.13u ng=4 ; 16x the replica
XCgate gate vss cap_cmim w=10u l=10u ; holds the gate against the clamps' gate current

* RELEASE
* The clamps load each tank at rest, enough to deepen the null of one tank's envelope after
* an early Q seed. Their gate is held at vdd until core_en and then falls to its level within
* a few ns, before the growth reaches the threshold.
XMrelease gate core_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; clamps off until core_en
.ends amplitude_clamp
