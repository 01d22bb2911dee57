deck that sleeps in a shell of its own
r1 a 0 1k
.control
shell sleep 30
let v_done = 1
print v_done
.endc
.end
