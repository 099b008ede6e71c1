iref output compliance, trim word found at the corner and IOUT's level swept

.include ../benches/dc_fixture.spice

.control
set num_threads=1

* Search at the corner's supply
op
let supply_level = v(supply_source)
set supply = "$&supply_level"
source $ROOT/benches/search.ngs

* Steer into the load and move the level that the load's replica sets
alter vcal dc = 0
alter vlevel dc = 1.0
op
let reference = i(viout)
set reference = "$&reference"
echo "level iout" > compliance.dat
set bottom = 0
set top = 0
set outside = 0
foreach level 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4
  alter vlevel dc = $level
  op
  let output = i(viout)
  let shift = 100 * (output / $reference - 1)
  echo "$level $&output" >> compliance.dat
  echo "  IOUT at $level V: $&shift %"
  if abs(shift) < 1
    if $bottom = 0
      set bottom = $level
    end
    set top = $level
  else
    let outside_count = $outside + 1
    set outside = "$&outside_count"
  end
end

* Report the shift at 0.8 and 1.2 V, which bound the load's range
echo "compliance_code = $code"
echo "bottom_within_1pct_v = $bottom"
echo "top_within_1pct_v = $top"
echo "outside_1pct_levels = $outside"
alter vlevel dc = 0.8
op
let shift_low = 100 * (i(viout) / $reference - 1)
echo "shift_0v8_pct = $&shift_low"
alter vlevel dc = 1.2
op
let shift_high = 100 * (i(viout) / $reference - 1)
let viout_high = v(iout)
echo "shift_1v2_pct = $&shift_high"
echo "viout_1v2_v = $&viout_high"
.endc
.end
