* a deck that holds qdiv
Xdiv vddq 0 ckp ckn ibq ip in qp qn 0 qdiv
Xbuf vdd 0 ip in ib sp sn cmlbuf
