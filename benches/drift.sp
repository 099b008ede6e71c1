iref drift, trim word found at 27 C and frozen

.include dc_fixture.spice

.control
set num_threads=1
set supply = 1.8
option temp = 27
source $ROOT/benches/search.ngs

* Steer into the load and sweep temperature
alter vcal dc = 0
echo "temp iout" > drift.dat
foreach temperature -40 -30 -20 -10 0 10 20 27 30 40 50 60 70 80 90 100 105
  option temp = $temperature
  op
  let output = i(viout)
  echo "$temperature $&output" >> drift.dat
end
echo "drift_code = $code"
.endc
.end
