* loop filter transimpedance from pump current to vctrl, and its capacitors

iin 0 vcp dc 0 ac 1
Xlpf vcp vctrl 0 0 0 0 lpf
rdc vcp 0 1e12

.control
op
show c : capacitance > lpf_caps.txt
set wr_singlescale
set wr_vecnames
ac dec 40 10k 1g
let zre = real(v(vctrl))
let zim = imag(v(vctrl))
wrdata lpf.txt zre zim
.endc
