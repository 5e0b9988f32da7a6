* selftest.sp -- self-test sequencer in Icarus against the whole follower
* ----------------------------------------------------------------------------

.include harness.inc
.include load.inc

* Enable at 0.2 us with no sensor current
vens    ENS   0 pwl(0 0 0.2u 0 0.202u {vdd}) td=2u
isen    0 SEN 0

* Tester side: 10 MHz clock with 2 ns edges, reset released at 0.1 us,
* START at 0.5 us
vclk    CLKA   0 pulse(0 {vdd} 50n 2n 2n 48n 100n) td=2u
vrst    RSTA   0 pwl(0 0 0.1u 0 0.102u {vdd}) td=2u
vstart  STARTA 0 pwl(0 0 0.5u 0 0.502u {vdd}) td=2u

* Analog to logic. The thresholds are equal because a level between in_low
* and in_high reads as unknown, and a 0 to X to 1 edge clocks the RTL twice.
* Logic nets carry a d_ prefix because node names ignore case and a logic
* net named rdy or ten would be the follower's own pin.
abridge_in [CLKA RSTA STARTA RDY] [d_clk d_rst_n d_start d_rdy] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)

* Sequencer, built by make cosim. Icarus keeps the port order of the RTL:
* one vector of inputs, one of outputs.
aseq [d_clk d_rst_n d_start d_rdy] [d_ten d_tsgn d_strobe d_busy d_done] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/keiva_selftest.vvp"] delay=1n

* Logic to the pins through the 1 kOhm of the harness, STROBE and DONE to probes
abridge_out [d_ten d_tsgn d_strobe d_done] [TENS TSGNS STROBEA DONEA] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
rstrobe STROBEA 0 1meg
rdone   DONEA   0 1meg

* The injector's current into IN is read in its series switches, MP3 for the
* source and MP13 for the sink, because it flows inside the follower. The
* kit's PMOS ids is positive from source to drain. The run of 42 us after
* power-up covers a wake-up of the full 5 us and the 35.3 us of the sequence.
.control
set wr_singlescale
set wr_vecnames
save vin_pin#branch vout_pin#branch v(strobea) v(donea) v(rdy)
+ @n.xdut.xinject.xmp3.nsg13_lv_pmos[ids] @n.xdut.xinject.xmp13.nsg13_lv_pmos[ids]
tran 5n 44u 0 5n uic
let iin     = i(vin_pin)
let iinject = @n.xdut.xinject.xmp3.nsg13_lv_pmos[ids] - @n.xdut.xinject.xmp13.nsg13_lv_pmos[ids]
let iout    = -i(vout_pin)
wrdata selftest.txt iin iinject iout v(strobea) v(donea) v(rdy)
.endc
.end
