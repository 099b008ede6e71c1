iref trim characteristic, every code at DC into RCAL

.include dc_fixture.spice

.control
set num_threads=1
let supply_level = @vsupply[dc]
set supply = "$&supply_level"
alter vcal dc = $supply
echo "code iout" > trim.dat
set code = 0
repeat 64
  foreach bit 0 1 2 3 4 5
    let level = (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))) * $supply
    alter vtrim$bit dc = $&level
  end
  op
  let output = i(vrcal_meter)
  echo "$code $&output" >> trim.dat
  let next = $code + 1
  set code = "$&next"
end
.endc
.end
