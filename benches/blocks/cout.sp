cout block bench: output capacitance at 100 kHz

x1 vout 0 cout

vout vout 0 dc 1.2 ac 1

.control
set num_threads=1
save i(vout)
ac lin 1 100k 100k
let cpf = abs(imag(i(vout)))/(2*pi*frequency)*1e12
echo "c_pf = $&cpf"
.endc
.end
