* sram64x4 self-test in d_cosim

* clock and test pins
* 20 ns cycles with the first rising edge at 20 ns. rst_n pulses low before
* the first edge, so that the wrapper's falling-edge flip-flops hold known
* levels on the macro's pins before it registers anything.
Vclk_level clk_level 0 PULSE(0 1 19.9n 0.2n 0.2n 9.8n 20n)
Vrst_n_level rst_n_level 0 PWL(0 1 2n 1 2.2n 0 10n 0 10.2n 1)
Vtest_mode_level test_mode_level 0 1
Vbist_start_level bist_start_level 0 PWL(0 0 32n 0 32.2n 1)

Erst_n_in rst_n_in 0 rst_n_level 0 {vdd}
Etest_mode_in test_mode_in 0 test_mode_level 0 {vdd}
Ebist_start_in bist_start_in 0 bist_start_level 0 {vdd}
Rrst_n rst_n_in rst_n 1k
Rtest_mode test_mode_in test_mode 1k
Rbist_start bist_start_in bist_start 1k

* logic inputs at half the supply
* The functional pins are parked at cen and wen high, address and data 0.
Asample [clk rst_n test_mode bist_start vdd vdd vss vss vss vss vss vss vss vss vss vss
+ dout3 dout2 dout1 dout0]
+ [d_clk d_rst_n d_test_mode d_bist_start d_cen d_wen d_addr5 d_addr4 d_addr3 d_addr2 d_addr1 d_addr0
+ d_din3 d_din2 d_din1 d_din0 d_dout3 d_dout2 d_dout1 d_dout0] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* controller and muxes, sram64x4_bist with WORDS = 8
* Ports go in declaration order and each bus most significant bit first,
* which is how the Icarus shim numbers them.
Abist [d_clk d_rst_n d_test_mode d_bist_start d_cen d_wen d_addr5 d_addr4 d_addr3 d_addr2 d_addr1 d_addr0
+ d_din3 d_din2 d_din1 d_din0 d_dout3 d_dout2 d_dout1 d_dout0]
+ [d_bist_done d_bist_fail d_sram_cen d_sram_wen d_sram_addr5 d_sram_addr4 d_sram_addr3 d_sram_addr2
+ d_sram_addr1 d_sram_addr0 d_sram_din3 d_sram_din2 d_sram_din1 d_sram_din0] bist_logic
.model bist_logic d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/march_cosim/sram64x4_bist.vvp"]

* drive the macro pins
* The bridges swing 0 to 1 on <pin>_level with 200 ps edges, and
* inputs_fixed.spice scales them to the supply ahead of the 1 kOhm pins.
Adrive [d_sram_cen d_sram_wen d_sram_addr5 d_sram_addr4 d_sram_addr3 d_sram_addr2 d_sram_addr1 d_sram_addr0
+ d_sram_din3 d_sram_din2 d_sram_din1 d_sram_din0]
+ [cen_level wen_level addr5_level addr4_level addr3_level addr2_level addr1_level addr0_level
+ din3_level din2_level din1_level din0_level] pin_out
.model pin_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=200p t_fall=200p

Astatus [d_bist_done d_bist_fail] [bist_done bist_fail] status_out
.model status_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

.control
set num_threads=1
option klu
* Take the truncation test of the read benches, which places the sense
* point within 10 ps of a fine-step run.
option trtol=1
save v(vdd) v(bist_done) v(bist_fail)

* run the March
* Eight words take 80 operations. The last read is compared at 1660 ns.
tran 0.5n 1670n

* pass only on done with fail never raised
* The comparisons are written gt and lt, because the control language
* takes > as a redirection to a file.
meas tran supply FIND v(vdd) AT=1668n
meas tran done_end FIND v(bist_done) AT=1668n
meas tran fail_max MAX v(bist_fail) FROM=12n TO=1670n
let passed = (done_end gt supply / 2) * (fail_max lt supply / 2)
print passed
rusage time totalcputime totiter traniter accept rejected
.endc
