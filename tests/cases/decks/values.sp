deck that prints two values
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
set num_threads=1
op
let half = v(b)
let current_ua = i(v1) * -1e6
print half current_ua
.endc
.end
