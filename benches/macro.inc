* Whole macro with its mixer load, supply and static pins, shared by the whole-macro benches.
* Band code 2 at vtune 0.6 V is the nominal setting, near 2.42 GHz at typical.
.include $ROOT/circuits/qvco_core.sp
.include $ROOT/circuits/sasqlo.sp
.include $ROOT/benches/mixer_load.sp

.param tune_volts=0.6 band0_on=0 band1_on=1 supply_start=1 supply_ramp=20n

* MACRO AND ITS LOADS
Xdut vdd 0 vtune band0 band1 bias_en core_en lo_ip lo_in lo_qp lo_qn amp_ok sasqlo
Xmix lo_ip lo_in lo_qp lo_qn mid 0 mixer_load
Rmid mid mid_src 2k
Vmid mid_src 0 {baseband}

* SUPPLIES
* supply_start below 1 ramps the macro supply from that share of vdd at the start of a transient.
Vdd vdd_src 0 pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
Rdd vdd_src vdd 0.5
Vlogic vdd_logic 0 {vdd}

* SEEDS
* The start-up benches step each tank's positive node by 1.2 V through a 2.35 fF MIM, a 1 mV
* differential seed at every corner, because the step has its own supply and the MIM follows
* the tank's own MIM corner.
.param seed_side=1.2u seed_step=1.2
Vseed seed_supply 0 {seed_step}

* STATIC PINS
Vtune tune_src 0 {tune_volts}
Rtune tune_src vtune 1k
Vband0 band0_src 0 {vdd*band0_on}
Rband0 band0_src band0 1k
Vband1 band1_src 0 {vdd*band1_on}
Rband1 band1_src band1 1k
