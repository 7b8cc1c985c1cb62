* gain against frequency at five control voltages
.control
save outp outn

* the circuit is reloaded before every level, because an operating point that
* follows an earlier analysis fails to converge at some control voltages
foreach level 0.1 0.3 0.5 0.7 0.9
  reset
  alter vgc dc = $level
  ac dec 40 1e5 1e9
  let gain = db(v(outp) - v(outn))
  wrdata gain_{$level}.dat gain
end
.endc
