.subckt qvco_core ip in qp qn vtune band0 band1 vb vbvar_low vbvar_high core_en vdd vss

* I CORE
XcoreI ip in spI snI tailI vb core_en vss vdd lc_core
XcoupleI spI snI tailI qp qn vss quad_coupling
XtuneI ip in vtune band0 band1 vb vbvar_low vbvar_high vdd vss tune_array

* Q CORE
* The Q coupling pair takes in on its sp side and ip on its sn side, so I
* leads Q. With ip and in the other way round the cores lock in antiphase.
XcoreQ qp qn spQ snQ tailQ vb core_en vss vdd lc_core
XcoupleQ spQ snQ tailQ in ip vss quad_coupling
XtuneQ qp qn vtune band0 band1 vb vbvar_low vbvar_high vdd vss tune_array

.ends qvco_core
