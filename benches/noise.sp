iref output current noise, trim word held with CAL low

.include dc_fixture.spice

* The check of the poly resistors' share names R1 and R9 as the schematic does. The
* extracted core renumbers them, so run it with resistor_check = 0.
.param resistor_check = 1
.csparam resistor_check = {resistor_check}

* Turn the current through the IOUT ammeter into a voltage, 1 V/A
Hsense noise_out 0 viout 1

* Solve by Sparse 1.3, because ngspice refuses .noise under KLU
.options sparse

.control
set num_threads=1

* Stop unless the sparse solver was chosen
if $?klu
  echo "noise: KLU is still selected"
  quit 1
end
if $?sparse
  echo "  solver: Sparse 1.3"
else
  echo "noise: the sparse option did not take"
  quit 1
end

* Find the word at the corner's supply, then steer into the load
let supply_level = @vsupply[dc]
set supply = "$&supply_level"
source $ROOT/benches/search.ngs
alter vcal dc = 0
alter @vsupply[acmag] = 1
op
let output = i(viout)
set output = "$&output"
let output_ua = $output * 1e6
echo "noise_iout_ua = $&output_ua"

* Sweep the density from 10 Hz to 1 MHz
noise v(noise_out) vsupply dec 20 10 1Meg
setplot previous
wrdata noise_density.dat onoise_spectrum

* Integrate over exactly 10 Hz to 100 kHz
noise v(noise_out) vsupply dec 20 10 100k
let rms = onoise_total
let rms_pct = rms / 1e-6 * 100
let rms_na = rms * 1e9
echo "noise_rms_10_100k_na = $&rms_na"
echo "noise_rms_10_100k_pct = $&rms_pct"

* Take the density at 100 kHz
noise v(noise_out) vsupply dec 1 100k 1Meg
setplot previous
let density_100k = onoise_spectrum[0]
echo "noise_density_100k = $&density_100k"

* Take the density at 1 kHz with every device's share
noise v(noise_out) vsupply dec 1 1k 10k 1
setplot previous
let density_1k = onoise_spectrum[0]
echo "noise_density_1k = $&density_1k"

* Sum the power of the poly resistors R1 and R9 (body and heads)
if resistor_check > 0
  let resistor_power = 0
  foreach unit xr1_0 xr1_1 xr9_0 xr9_1 xr9_2 xr9_3 xr9_4 xr9_5 xr9_6 xr9_7 xr9_8 xr9_9 xr9_10
    foreach part rbody rhead
      let resistor_power = resistor_power + onoise_r.xiref.xcore.{$unit}.x0.{$part}[0]^2
    end
  end
  let share = resistor_power / density_1k^2 * 100
  let resistor_density = sqrt(resistor_power)
  echo "noise_resistor_density_1k = $&resistor_density"
  echo "noise_resistor_share_1k_pct = $&share"
else
  echo "  resistor share left out (resistor_check = 0)"
end
echo "noise_code = $code"
.endc
.end
