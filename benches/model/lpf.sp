* loop filter: values from its AC response, and its noise at vctrl fed by a current

* vcp driven, vctrl grounded through rg (made open for the second run)
vsrc vcp 0 dc 0 ac 1
Xlpf vcp vctrl 0 0 0 0 lpf
rg vctrl 0 1m

* vcp fed from a current source as by the pump
iin 0 vcpn dc 0 ac 1
Xlpfn vcpn vctrln 0 0 0 0 lpf
rdc vcpn 0 1e12
