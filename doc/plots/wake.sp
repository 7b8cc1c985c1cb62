* wake waveforms of the whole circuit
.control
save outp outn ready xdut.trim6 xdut.trim5 xdut.trim4 xdut.trim3 xdut.trim2 xdut.trim1 xdut.trim0
* step limit as in the bench, without which the input pair stops converging at a clock edge
tran 1n 3.9u 0 0.5n
let vout = v(outp) - v(outn)
set wr_singlescale
wrdata wake.dat vout v(ready) v(xdut.trim6) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
.endc
