* weldo status word
.include benches/fixture.spice
.include netlist/weldo.spice
.param vout_target=1.2 cout=1u trim=0 vref_scale=1
vsup vsup 0 {vdd}
rsup vsup vin 0.2
* vref_scale sets VREF so that VOUT targets vout_target at a trimmed code
vref vrs 0 {vout_target/3*vref_scale}
vscale scale 0 {vref_scale}
rref vrs vref 1k
xref vwlo vwhi vddd refs vddd={vddd}
xdut vin 0 vout vref vddd vwlo vwhi load0 load1 load2 load3 short test_en lo hi il trim0 trim1 trim2 trim3 trim4 en weldo
xen en enable
xc vout 0 cpart c={cout}
xtrim trim0 trim1 trim2 trim3 trim4 vddd trims code={trim}

* tester clock, reset and start
* the clock is a sine with its rising edge at 0.5 us, because every corner of a pulse is a
* breakpoint that cuts the step to 0.1 ns, and those cuts took half of each run
vclk clk 0 sin({vddd/2} {vddd/2} 1meg 0 0 180)
vrst rst_src 0 pwl(0 0 2.2u 0 2.201u {vddd})
vstart start_src 0 pwl(0 0 5.2u 0 5.201u {vddd} 10.2u {vddd} 10.201u 0)
rrst rst_src rst_n 100
rstart start_src start 100
crst rst_n 0 10f
cstart start 0 10f
clo lo 0 10f
chi hi 0 10f
cil il 0 10f

* sequencer, compiled by make rtl; ngspice lower-cases the path, so it stays relative to the run folder
ain [clk rst_n start lo hi il] [d_clk d_rst_n d_start d_lo d_hi d_il] seq_adc
aseq [d_clk d_rst_n d_start d_lo d_hi d_il]
+ [d_load3 d_load2 d_load1 d_load0 d_short d_test_en
+ d_status6 d_status5 d_status4 d_status3 d_status2 d_status1 d_status0 d_done] seq_ivl
aout [d_load3 d_load2 d_load1 d_load0 d_short d_test_en
+ d_status6 d_status5 d_status4 d_status3 d_status2 d_status1 d_status0 d_done]
+ [load3_drv load2_drv load1_drv load0_drv short_drv test_en_drv
+ status6 status5 status4 status3 status2 status1 status0 done] seq_dac
.model seq_adc adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=1n fall_delay=1n)
.model seq_ivl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/weldo_seq_cosim.vvp"] delay=1n)
.model seq_dac dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n)

* sequencer outputs through 100 ohm
rl3 load3_drv load3 100
rl2 load2_drv load2 100
rl1 load1_drv load1 100
rl0 load0_drv load0 100
rsh short_drv short 100
rte test_en_drv test_en 100

.nodeset v(vout)=1.2 v(xdut.xcore.vg)=2.1 v(xdut.xcore.n2)=1.4 v(xdut.xcore.hold)=0.35
+ v(xdut.xcore.xilim.limit_out)=0 v(xdut.xcore.xilim.fast)=0 v(xdut.xcore.xilim.rs_tap)=0
.control
save v(vout) v(vref) i(vref) v(scale) v(vddd) v(done) v(status0) v(status1) v(status2) v(status3) v(status4) v(status5) v(status6)
* 100 ns caps the step in the quiet spans, and the truncation-error control sets it at every load
* and short edge. ngspice's trtol stays at the 1 it takes with XSPICE devices: with trtol at 7 the
* runs at tt stopped near 277 us (timestep too small) as VOUT closed on its set point after the
* short, under a 200 ns cap and under 100 ns alike.
tran 100n 360u
meas tran vstart find v(vout) at=2u
meas tran vref0 find v(vref) at=2u
meas tran iref0 find i(vref) at=2u
meas tran scale0 find v(scale) at=2u
meas tran vlogic find v(vddd) at=355u
let code = vector(8)
let k = 0
foreach node status0 status1 status2 status3 status4 status5 status6 done
  meas tran bit find v($node) at=355u
  let code[k] = bit gt 0.5*vlogic
  let k = k + 1
end
let word = code[0] + 2*code[1] + 4*code[2] + 8*code[3] + 16*code[4] + 32*code[5] + 64*code[6]
echo "vout_start_v = $&vstart"
echo "status_word = $&word"
let dn = code[7]
echo "done = $&dn"
if (abs(vstart - 3*vref0/scale0) lt 0.03) and (-iref0 gt 50n) and (dn eq 1)
  let acc = word eq 127
  let rej = word ne 127
  echo "accepted = $&acc"
  echo "rejected = $&rej"
end
.endc
.end
