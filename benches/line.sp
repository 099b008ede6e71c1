iref line regulation, trim word found at 1.8 V and frozen

.include dc_fixture.spice

.control
set num_threads=1
set supply = 1.8
alter vsupply dc = 1.8
source $ROOT/benches/search.ngs

* Steer into the load and sweep the supply, the word's levels following it
alter vcal dc = 0
echo "vdd iout" > line.dat
foreach supply 1.6 1.65 1.7 1.75 1.8 1.85 1.9 1.95 2.0
  alter vsupply dc = $supply
  foreach bit 0 1 2 3 4 5
    let level = (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))) * $supply
    alter vtrim$bit dc = $&level
  end
  op
  let output = i(viout)
  echo "$supply $&output" >> line.dat
end
echo "line_code = $code"
.endc
.end
