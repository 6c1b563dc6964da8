set block demo
set devices {M1 {model sg13_hv_nmos w 7.5 l 2 ng 3}}
set bench {}
set predicted {}
set nodes {}
set figures {}
set condition {corner tt temp 27 vdd 3.3}
