.subckt sasqlo vdd vss vtune band0 band1 bias_en core_en lo_ip lo_in lo_qp lo_qn amp_ok

* BIAS
Xbias bias_en vb_core vb_buf vb_det vb_ptat vbvar_low vbvar_high vdd vss bias_gen

* QUADRATURE CORE AND TANK INDUCTORS
Xcore ip in qp qn vtune band0 band1 vb_core vbvar_low vbvar_high core_en vdd vss qvco_core
Xind_i ip in vdd tank_inductor
Xind_q qp qn vdd tank_inductor

* AMPLITUDE CLAMP
Xclamp ip in qp qn core_en vb_det vb_ptat vdd vss amplitude_clamp

* LO BUFFERS
Xbuf_i ip in lo_ip lo_in vb_buf vdd vss lo_buffer
Xbuf_q qp qn lo_qp lo_qn vb_buf vdd vss lo_buffer

* AMPLITUDE DETECTOR
Xdet lo_ip lo_in lo_qp lo_qn vb_det amp_ok vdd vss amp_detector

* WIRE LOADS
* Tank nodes run about 150 um on Metal5 from the core edge to the inductor ports.
Cw_ip ip vss 15f
Cw_in in vss 15f
Cw_qp qp vss 15f
Cw_qn qn vss 15f
* LO nets to the mixer, routed as matched pairs
Cw_lo_ip lo_ip vss 12f
Cw_lo_in lo_in vss 12f
Cw_lo_qp lo_qp vss 12f
Cw_lo_qn lo_qn vss 12f

* SUPPLY DECOUPLING
Xdecap1 vdd vss cap_cmim w=60u l=60u
Xdecap2 vdd vss cap_cmim w=60u l=60u
Xdecap3 vdd vss cap_cmim w=60u l=60u
Xdecap4 vdd vss cap_cmim w=60u l=60u
.ends sasqlo
