* Sequencer and offset search (rtl/radsync_logic.sv) run by Icarus inside ngspice

.subckt logic_if vdd vss clk rst_n lf cal cmp int_en int_en2 dump strobe short
+ code5 code4 code3 code2 code1 code0 eoc done
*.PININFO vdd:B vss:B clk:I rst_n:I lf:I cal:I cmp:I int_en:O int_en2:O dump:O strobe:O
*.PININFO short:O code5:O code4:O code3:O code2:O code1:O code0:O eoc:O done:O

* input buffers
xbclk clk vss vss vdd vdd clk_b sky130_fd_sc_hd__buf_1
xbrst rst_n vss vss vdd vdd rst_n_b sky130_fd_sc_hd__buf_1
xblf lf vss vss vdd vdd lf_b sky130_fd_sc_hd__buf_1
xbcal cal vss vss vdd vdd cal_b sky130_fd_sc_hd__buf_1
xbcmp cmp vss vss vdd vdd cmp_b sky130_fd_sc_hd__buf_1

* to the event domain
aiclk [clk_b] [clk_d] logic_in
airst [rst_n_b] [rst_n_d] logic_in
ailf [lf_b] [lf_d] logic_in
aical [cal_b] [cal_d] logic_in
aicmp [cmp_b] [cmp_d] logic_in

* Ports map in declaration order, and the code vector MSB first.
acosim [clk_d rst_n_d lf_d cal_d cmp_d]
+ [int_en_d int_en2_d dump_d strobe_d short_d code5_d code4_d code3_d code2_d code1_d code0_d eoc_d done_d]
+ null radsync_logic_vvp

* back to the analog domain
aoint [int_en_d] [int_en_a] logic_out
aoint2 [int_en2_d] [int_en2_a] logic_out
aodump [dump_d] [dump_a] logic_out
aostrobe [strobe_d] [strobe_a] logic_out
aoshort [short_d] [short_a] logic_out
aocode5 [code5_d] [code5_a] logic_out
aocode4 [code4_d] [code4_a] logic_out
aocode3 [code3_d] [code3_a] logic_out
aocode2 [code2_d] [code2_a] logic_out
aocode1 [code1_d] [code1_a] logic_out
aocode0 [code0_d] [code0_a] logic_out
aoeoc [eoc_d] [eoc_a] logic_out
aodone [done_d] [done_a] logic_out

* output buffers
xoint int_en_a vss vss vdd vdd int_en sky130_fd_sc_hd__buf_2
xoint2 int_en2_a vss vss vdd vdd int_en2 sky130_fd_sc_hd__buf_2
xodump dump_a vss vss vdd vdd dump sky130_fd_sc_hd__buf_2
xostrobe strobe_a vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
xoshort short_a vss vss vdd vdd short sky130_fd_sc_hd__buf_2
xocode5 code5_a vss vss vdd vdd code5 sky130_fd_sc_hd__buf_2
xocode4 code4_a vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xocode3 code3_a vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xocode2 code2_a vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xocode1 code1_a vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xocode0 code0_a vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xoeoc eoc_a vss vss vdd vdd eoc sky130_fd_sc_hd__buf_2
xodone done_a vss vss vdd vdd done sky130_fd_sc_hd__buf_2

* route to the analog blocks
cwint int_en vss 10f
cwint2 int_en2 vss 10f
cwdump dump vss 10f
cwstrobe strobe vss 10f
cwshort short vss 10f
cwcode5 code5 vss 10f
cwcode4 code4 vss 10f
cwcode3 code3 vss 10f
cwcode2 code2 vss 10f
cwcode1 code1 vss 10f
cwcode0 code0 vss 10f
cweoc eoc vss 10f
cwdone done vss 10f

* Bridge and cosim delays are set here because the XSPICE default of 1 ns
* would shift every window edge. Thresholds sit at mid-supply.
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=200p t_fall=200p
.model radsync_logic_vvp d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/rtl/radsync_logic.vvp"]
.ends logic_if
