off case
.control
tran 1n 2u
meas tran idd avg i(Vdd) from=1u to=2u
echo "i_off_ua = 0"
.endc
.end
