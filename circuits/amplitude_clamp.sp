.subckt amplitude_clamp ip in qp qn core_en vb vdd vss

* SHIFT CURRENT
XMsink_shift mirror vb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; half the vb_det diode, 25 uA
XMmirror mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; long for matching
XMsource gate mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; 1:1 with XMmirror
XRshift gate replica vss rppd w=0.5u l=12u b=0 ; 6.2 kohm, threshold 0.16 V above vdd

* REPLICA
* The replica is a clamp device at its threshold current density, so the clamps start to
* conduct where a tank node passes vdd by the shift alone, over process and temperature.
XMreplica replica replica vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; 12 uA/um at 50 uA
XMsink_rep replica vb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as the vb_det diode, 50 uA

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
* The clamps load each tank by about 0.4 mS at rest, enough to deepen the null of one tank's
* envelope after an early Q seed. Their gate is held at vdd until core_en and then falls to its
* level within a few ns, before the growth reaches the threshold.
XMrelease gate core_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; clamps off until core_en
.ends amplitude_clamp
