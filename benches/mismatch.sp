iref trimmed current with mismatch, one sample a run

.include dc_fixture.spice

.control
set num_threads=1
let supply_level = @vsupply[dc]
set supply = "$&supply_level"
source $ROOT/benches/search.ngs

* Steer into the load
alter vcal dc = 0
op
let output = i(viout) * 1e6
echo "iout_ua = $&output"
echo "mismatch_code = $code"

* Measure the carry step from code 31 to 32 into RCAL
alter vcal dc = $supply
foreach bit 0 1 2 3 4
  alter vtrim$bit dc = $supply
end
alter vtrim5 dc = 0
op
let below = i(vrcal_meter)
set below = "$&below"
foreach bit 0 1 2 3 4
  alter vtrim$bit dc = 0
end
alter vtrim5 dc = $supply
op
let above = i(vrcal_meter)
let carry = (above - $below) / 1e-6 * 100
echo "carry_step_pct = $&carry"
.endc
.end
