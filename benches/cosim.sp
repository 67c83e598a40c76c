* Molvex self-test counter co-simulated with the modulator
.include ../spice/modulator.spice
.include reference.spice

* The modulator converts vin in normal mode while the counter runs its own test
* sequence with COUNT_LENGTH 512. Clock edge n after reset release is the
* modulator's clock k = n - 1, counted from the first edge after the ramp.
.param vin=0.13
.param vcm_source=0.4
.param tclk={1/10.24e6}
.param tramp=1u
.param trelease={tramp-0.5*tclk}
.param tshift={tramp+577.5*tclk}
.param tend={tramp+592*tclk+20n}
.param tstep=1n

* supply and bias ramps, the board reference already up
VSUPPLY VDDRAW 0 PWL(0 0 {tramp} {vdd})
RSUPPLY VDDRAW VDD 0.5
XREFERENCE VREF 0 board_reference
IBIAS 0 IBIAS PWL(0 0 {tramp} {ibias})

* bridge and gain source, 1 kohm a side
VSOURCEP SRCP 0 PWL(0 0 {tramp} {vcm_source+vin/2})
VSOURCEN SRCN 0 PWL(0 0 {tramp} {vcm_source-vin/2})
RSOURCEP SRCP INP 1k
RSOURCEN SRCN INN 1k

* clock from the first edge after the ramp, 1 ns edges through 50 ohm
VCLOCK CLKRAW 0 PULSE(0 {vdd} {tramp} 1n 1n {tclk/2-1n} {tclk})
RCLOCK CLKRAW CLK 50

* modulator test input held low through 1 kohm
VTEST TESTRAW 0 0
RTEST TESTRAW TEST 1k

XMOD VDD 0 INP INN VREF VCM IBIAS CLK TEST BIT modulator

* next stages: self-test logic input and the front end's VCM input
CBIT BIT 0 20f
CVCM VCM 0 2p

* counter controls: reset released half a clock before the first edge, its
* own test input high throughout, shift raised half a clock after done
VRESET RSTN 0 PWL(0 0 {trelease} 0 {trelease+1n} {vdd})
VSELFTEST STEST 0 {vdd}
VSHIFT SHIFT 0 PWL(0 0 {tshift} 0 {tshift+1n} {vdd})

* Bridge into the logic at mid-supply. The input bridge gets a 10 ps delay
* because the 1 ns default would move the counter's edges. The counter's outputs
* come 1 ns late, the longest step: with a shorter delay d_cosim cuts the analog
* step back to each output change, and at reltol=1e-4 ngspice then stepped
* behind Icarus's time ("time reversal" errors). They are sampled 96 ns later.
AIN [CLK RSTN STEST BIT SHIFT] [DCLK DRSTN DTEST DBIT DSHIFT] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ACOUNTER [DCLK DRSTN DTEST DBIT DSHIFT] [DSDO DDONE DPASS DC12 DC11 DC10 DC9 DC8 DC7 DC6 DC5 DC4 DC3 DC2 DC1 DC0] selftest
.model selftest d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/selftest_cosim"] delay=1n
AOUT [DSDO DDONE DPASS DC12 DC11 DC10 DC9 DC8 DC7 DC6 DC5 DC4 DC3 DC2 DC1 DC0]
+ [SDO DONE PASS C12 C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* Every whole-modulator transient runs gear at reltol=1e-4 and the default trtol, which
* ngspice lowers to 1 in a deck with XSPICE devices. The default reltol leaves a charge
* error at every DAC bit change (the dac bench at a 1 ns step reads 1.28 mV a change with
* it, 0.001 mV with reltol=1e-4).
.option method=gear reltol=1e-4
.save v(bit) v(xmod.q) v(sdo) v(done) v(pass) v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4)
+ v(c3) v(c2) v(c1) v(c0)

.csparam vdd={vdd}
.csparam vin={vin}
.csparam tclk={tclk}
.csparam tramp={tramp}
.csparam tstop={tend}
.csparam tstep={tstep}
.csparam expected_count=298
.csparam count_tolerance=3
.csparam window_low=290
.csparam window_high=305
.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep uic

* Sample every node 0.5 ns before each rising CLK, as a register on CLK takes
* it. Sample k is taken before edge k + 1 after release, so it shows what the
* counter holds after edge k and the BIT it takes at edge k + 1.
setplot new
let threshold = vdd/2
let stamps = tramp-0.5e-9+tclk*vector(592)
setscale stamps
let bits = interpolate(tran1.v(bit)) gt threshold
let decided = interpolate(tran1.v(xmod.q)) gt threshold
let done = interpolate(tran1.v(done)) gt threshold
let serial = interpolate(tran1.v(sdo)) gt threshold
let flag = interpolate(tran1.v(pass)) gt threshold
let register = 0*stamps
let weight = 1
foreach node c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12
  let register = register+weight*(interpolate(tran1.v($node)) gt threshold)
  let weight = weight*2
end

* software count over the counted edges 67 to 578, and the retimed bits
* against the comparator's decisions there
let counted = bits[66,577]
let software_count = floor(mean(counted)*512+0.5)
let decision_errors = floor(mean(abs(counted-decided[66,577]))*512+0.5)

* count and pass flag from the serial output, MSB first
let logic_count = 0
let index = 578
repeat 13
  let logic_count = logic_count*2+serial[index]
  let index = index+1
end
let serial_pass = serial[591]

* done must be low through sample 577 and high from 578
let expected_done = vector(592) ge 578
let done_errors = floor(mean(abs(done-expected_done))*592+0.5)

* each step of the count register against the bit taken at that edge
let step = register[1,591]-register[0,590]
let taken = bits[0,590]*((vector(591)+1) ge 67)*((vector(591)+1) le 578)
let step_errors = floor(mean(abs(step-taken))*591+0.5)

* A dead BIT counts 0 in both the logic and the software, so the software count
* must also lie within 3 of the 298 that 0.13 V gives over 512 clocks, and both
* pass outputs must match the window applied to 298.
let software_error = abs(software_count-expected_count)-count_tolerance
let software_error = (software_error+abs(software_error))/2
let expected_pass = (expected_count ge window_low)*(expected_count le window_high)
let pass_pin = flag[591]
let pass_errors = abs(pass_pin-expected_pass)+abs(serial_pass-expected_pass)

* A window shifted by one clock can hold the same count, so every clock in
* which done is at the wrong level, or the count register took another bit
* than BIT held, adds to the mismatch.
let count_difference = abs(logic_count-software_count)
let count_mismatch = count_difference+done_errors+step_errors+software_error+pass_errors
let register_count = register[591]
print software_count logic_count register_count count_difference done_errors step_errors
print software_error pass_errors
print decision_errors
print serial_pass pass_pin expected_pass
print count_mismatch
quit
.endc

.end
