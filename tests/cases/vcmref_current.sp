vcmref source feeding a known load, read as in the margins bench
* The load draws 81.3 nA, then has 40 nA pushed into vcmref, then draws
* 20 nA. The test puts the bench's own lines in place of the marker below.
vcmr    vrs    0      0.6
rcmr    vrs    vcmref 100
iload   vcmref 0      0
rleak   vcmref 0      1e12

.control
set num_threads=1
let vcmref_all = vector(3)*0 - 1
let misses = 0
let index = 0
foreach load 81.3n -40n 20n
  set label = $load
  alter iload dc = $load
  op
BENCH_READING
  let index = index + 1
end
if misses > 0
  echo "case: no figures"
else
  let index = 0
  while index < 3
    let vcmref_na = vcmref_all[index]
    print vcmref_na
    let index = index + 1
  end
end
.endc
.end
