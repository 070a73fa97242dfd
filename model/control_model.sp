* ============================================================================
* control_model.sp  -  control logic, ring and divider around the detector
* ============================================================================

.subckt control_model rst_src done

* Reset
ain [rst_src] [d_rst] model_input
.model model_input adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12

* Reference, control logic, ring, divider and detector input
* model_control_cosim is defined by the file that parterre/model_control.py
* writes beside the compiled design.
alogic [d_rst d_early] [d_clk d_late d_done] model_control_cosim

* End of the scenario, which stops the run
adone [d_done] [done] model_level
.model model_level dac_bridge out_low=0 out_high=1 out_undef=0
+ input_load=1e-15 t_rise=1e-12 t_fall=1e-12

* Detector
* The decision is sampled on the rising edge and retimed on the falling
* edge with the detector's measured delay.
aclock_b d_clk d_clk_b model_invert
.model model_invert d_inverter rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15
asample d_late d_clk NULL NULL d_late_s d_early_s model_sample
aretime d_early_s d_clk_b NULL NULL d_early NULL model_retime
.model model_sample d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12 data_load=1e-15 clk_load=1e-15
+ set_load=1e-15 reset_load=1e-15
.ends
