.subckt amp_detector ip in qp qn vb amp_ok vdd vss

* THRESHOLD REPLICA
* One input device and the tail of an LO buffer, scaled down 1:37 with the load
* scaled up to match. rep then sits a fixed share of the buffer's own load drop
* below vdd, and the threshold follows the buffer current over the corners.
XMrep_tail rep_common vb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; buffer tail / 37
XMrep_in rep_drain vdd rep_common vss sg13_lv_nmos w=0.44u l=0.13u ng=1 ; 2 x input device / 37
XRrep_top vdd rep vss rppd w=1u l=25.7u b=0 ; sets the 0.3 V threshold
XRrep_bot rep rep_drain vss rppd w=1u l=5.4u b=0 ; top + bottom = 37 x half a load

* I RECTIFIER AND COMPARATOR
XMi_tail tail_i vb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; 25 uA
XMi_p sig_i ip tail_i vss sg13_lv_nmos w=4u l=0.13u ng=1 ; about 5 fF on each LO output
XMi_n sig_i in tail_i vss sg13_lv_nmos w=4u l=0.13u ng=1 ; as XMi_p
XMi_rp ref_i rep tail_i vss sg13_lv_nmos w=4u l=0.13u ng=1 ; replica of XMi_p
XMi_rn ref_i rep tail_i vss sg13_lv_nmos w=4u l=0.13u ng=1 ; replica of XMi_n
XMi_ls sig_i sig_i vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; diode load
XMi_lr ref_i ref_i vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; diode load
XMi_xs sig_i ref_i vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=1 ; 1.2 x the load for hysteresis
XMi_xr ref_i sig_i vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=1 ; as XMi_xs
XCi_s sig_i vss cap_cmim w=5u l=5u ; hold
XCi_r ref_i vss cap_cmim w=5u l=5u ; hold
XMi_os mir_i sig_i vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; copy of the load
XMi_or cmp_i ref_i vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; copy of the load
XMi_md mir_i mir_i vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; mirror
XMi_mo cmp_i mir_i vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; mirror
XMi_off cmp_i alive vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; switch

* Q RECTIFIER AND COMPARATOR
XMq_tail tail_q vb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as I
XMq_p sig_q qp tail_q vss sg13_lv_nmos w=4u l=0.13u ng=1 ; as I
XMq_n sig_q qn tail_q vss sg13_lv_nmos w=4u l=0.13u ng=1 ; as I
XMq_rp ref_q rep tail_q vss sg13_lv_nmos w=4u l=0.13u ng=1 ; as I
XMq_rn ref_q rep tail_q vss sg13_lv_nmos w=4u l=0.13u ng=1 ; as I
XMq_ls sig_q sig_q vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; as I
XMq_lr ref_q ref_q vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; as I
XMq_xs sig_q ref_q vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=1 ; as I
XMq_xr ref_q sig_q vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=1 ; as I
XCq_s sig_q vss cap_cmim w=5u l=5u ; as I
XCq_r ref_q vss cap_cmim w=5u l=5u ; as I
XMq_os mir_q sig_q vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; as I
XMq_or cmp_q ref_q vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; as I
XMq_md mir_q mir_q vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; as I
XMq_mo cmp_q mir_q vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; as I
XMq_off cmp_q alive vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; as I

* BIAS SENSE
* A long pull-up against a strong pull-down turns vb into a logic level, so the
* output is held low whenever the bias is off.
XMoff_p bias_off vb vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ; about 1 uA
XMoff_n bias_off vb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; strong
XMalive_p alive bias_off vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; logic
XMalive_n alive bias_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic

* OUTPUT LOGIC
XMhi_p high_i cmp_i vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; logic
XMhi_n high_i cmp_i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic
XMhq_p high_q cmp_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; logic
XMhq_n high_q cmp_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; logic
XMna_pi both_n high_i vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; logic
XMna_pq both_n high_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; logic
XMna_pa both_n alive vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; logic
XMna_ni both_n high_i stack1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; three in series
XMna_nq stack1 high_q stack2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; three in series
XMna_na stack2 alive vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; three in series
XMout_p amp_ok both_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drives a stdcell input
XMout_n amp_ok both_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives a stdcell input

.ends amp_detector
