* Sequencer in d_cosim

.subckt wake_seq VDD VSS CK4 PD DET READY
* RTL in Icarus; bridges with real delays; READY leaves through the top level's kit
* buffers, so no bridge drives an analog block
* d_cosim takes the input vector's bits highest first: det, pd, ck4
aadc [DET PD CK4] [det_d pd_d ck4_d] seq_in
aseq [det_d pd_d ck4_d] [ready_d] seq_rtl
adac [ready_d] [READY] seq_out
* input loads of the flops that the netlist would have
xw_ck4 CK4 VSS cparasitic c=6f
xw_det DET VSS cparasitic c=2f
xw_pd PD VSS cparasitic c=6f
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_seq"]
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)
.ends wake_seq
