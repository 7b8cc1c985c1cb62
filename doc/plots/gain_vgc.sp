* gain at 5 MHz against control voltage
.control
save outp outn

* the circuit is reloaded before every level, because an operating point that
* follows an earlier analysis fails to converge at some control voltages
foreach level 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9
  reset
  alter vgc dc = $level
  ac lin 1 5e6 5e6
  let gain = db(v(outp) - v(outn))
  echo $level $&gain >> gain_vgc.dat
end
.endc
