* ============================================================================
* macro_fixture.spice  supply, clock, bridges and pins of the macro benches
* ============================================================================
* Included by the macro and power benches, which add the sequencer's
* d_cosim instance, its status outputs and their own control.

.include ../spice/macro.spice

* ----------------------------------------------------------------------------
* Supply, clock and reset
* ----------------------------------------------------------------------------

Vmacro    vdd_macro 0          pwl(0 0 20n {vdd})
Vreset    reset_source 0       pwl(0 {vdd} 30n {vdd} 30.1n 0)
Rreset    reset_source rst     1k
Creset    rst 0                10f

* The clock reaches the sequencer alone, so it stays digital: an analog
* clock node cost about ten time points at each of its edges, falling ones
* included.  It is unknown until its first rising edge at 2.5 ns, inside
* reset, and rises every 5 ns after.  The control level is flat, and its
* corners put a time point 1 ps before each rising edge, so that every edge
* reaches d_cosim in a short step.  d_cosim cannot go back in time, and a
* long step rejected after the edge made it try (time reversal).
Vclock    clock_control 0      pwl(0 0 2.499n 0 7.499n 0) r=2.499n
Aclock    clock_control clk_d  clock

* ----------------------------------------------------------------------------
* Bridges to and from the sequencer
* ----------------------------------------------------------------------------

Areset  [rst] [rst_d] logic_edge
Ainputs [dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7
+ dout6 dout5 dout4 dout3 dout2 dout1 dout0] [dout15_d dout14_d
+ dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d
+ dout4_d dout3_d dout2_d dout1_d dout0_d] logic_in

Apins [eq_d wl_en_d sae_d cs_d pre_d a3_d a2_d a1_d a0_d din15_d din14_d
+ din13_d din12_d din11_d din10_d din9_d din8_d din7_d din6_d din5_d din4_d
+ din3_d din2_d din1_d din0_d]
+ [eq_drive wl_en_drive sae_drive cs_drive pre_drive a3_drive a2_drive
+ a1_drive a0_drive din15_drive din14_drive din13_drive din12_drive
+ din11_drive din10_drive din9_drive din8_drive din7_drive din6_drive
+ din5_drive din4_drive din3_drive din2_drive din1_drive din0_drive] logic_out

* Reset sees one threshold: a 0 to X step is a posedge in the sequencer, so
* a band of X would reset it twice.  A middle dout level reads as unknown,
* so a dout that never settles reaches the checker as X instead of a
* guessed bit.
.model clock      d_osc      cntl_array=[0 1] freq_array=[200e6 200e6] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p
.model logic_edge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model logic_in   adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=50p fall_delay=50p
.model logic_out  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model status_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p

* ----------------------------------------------------------------------------
* Macro pins
* ----------------------------------------------------------------------------

Req       eq_drive     eq     1k
Rwl_en    wl_en_drive  wl_en  1k
Rsae      sae_drive    sae    1k
Rcs       cs_drive     cs     1k
Rpre      pre_drive    pre    1k
Ra3       a3_drive     a3     1k
Ra2       a2_drive     a2     1k
Ra1       a1_drive     a1     1k
Ra0       a0_drive     a0     1k
Rdin15    din15_drive  din15  1k
Rdin14    din14_drive  din14  1k
Rdin13    din13_drive  din13  1k
Rdin12    din12_drive  din12  1k
Rdin11    din11_drive  din11  1k
Rdin10    din10_drive  din10  1k
Rdin9     din9_drive   din9   1k
Rdin8     din8_drive   din8   1k
Rdin7     din7_drive   din7   1k
Rdin6     din6_drive   din6   1k
Rdin5     din5_drive   din5   1k
Rdin4     din4_drive   din4   1k
Rdin3     din3_drive   din3   1k
Rdin2     din2_drive   din2   1k
Rdin1     din1_drive   din1   1k
Rdin0     din0_drive   din0   1k

* sequencer input pins and wire
Cdout0    dout0        0      5f
Cdout1    dout1        0      5f
Cdout2    dout2        0      5f
Cdout3    dout3        0      5f
Cdout4    dout4        0      5f
Cdout5    dout5        0      5f
Cdout6    dout6        0      5f
Cdout7    dout7        0      5f
Cdout8    dout8        0      5f
Cdout9    dout9        0      5f
Cdout10   dout10       0      5f
Cdout11   dout11       0      5f
Cdout12   dout12       0      5f
Cdout13   dout13       0      5f
Cdout14   dout14       0      5f
Cdout15   dout15       0      5f

Xmacro a0 a1 a2 a3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10
+ din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6
+ dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 eq wl_en sae cs
+ pre vdd_macro 0 macro
