* a deck without qdiv
* Xdiv vddq 0 ckp ckn ibq ip in qp qn 0 qdiv is commented out
Xbuf vdd 0 ip in ib sp sn cmlbuf
.param qdiv=1
