* sequencer RTL in Icarus through d_cosim, clocked from the bench at 100 kHz
* The clock is a sine about the bridge's threshold, which it crosses rising at 5 us and every 10 us after.
* A pulse's corners are breakpoints, and the small steps after them made up nearly two thirds of a wake
* run's points with 1 ns edges and half of them with 1 us edges.

.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"]
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n
.model to_pins dac_bridge out_low=0 out_high={vddd} t_rise=20n t_fall=20n

Vclk clk 0 SIN({vddd/2} {vddd/2} 100k 0 0 180)
Vrst rst_n 0 PWL(0 0 15u 0 15.001u {vddd})

Ain [clk rst_n wake stim_req] [d_clk d_rst_n d_wake d_stim_req] to_logic
Aseq [d_clk d_rst_n d_wake d_stim_req] [d_en_bias d_en_amp d_init d_hold d_fast d_dis d_stim_en d_stim_ph d_ready]
+ seq_rtl
Aout [d_en_bias d_en_amp d_init d_hold d_fast d_dis d_stim_en d_stim_ph d_ready]
+ [s_en_bias s_en_amp s_init s_hold s_fast s_dis s_stim_en s_stim_ph ready] to_pins

* Every control through 2 kohm. The bridges give 0 at the operating point, so these series sources
* hold INIT there and for the first microsecond: the one mode in which every node of the channel is
* defined at DC. Reset then puts the sequencer into OFF until 15 us.
Vop_en_bias o_en_bias s_en_bias PWL(0 {vddd} 1u {vddd} 1.001u 0)
Vop_en_amp o_en_amp s_en_amp PWL(0 {vddd} 1u {vddd} 1.001u 0)
Vop_init o_init s_init PWL(0 {vddd} 1u {vddd} 1.001u 0)
Vop_fast o_fast s_fast PWL(0 {vddd} 1u {vddd} 1.001u 0)
Rc_en_bias o_en_bias en_bias 2k
Rc_en_amp o_en_amp en_amp 2k
Rc_init o_init init 2k
Rc_hold s_hold hold 2k
Rc_fast o_fast fast 2k
Rc_dis s_dis dis 2k
Rc_stim_en s_stim_en stim_en 2k
Rc_stim_ph s_stim_ph stim_ph 2k
Rready ready 0 1meg
