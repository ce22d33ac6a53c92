* supply and pins for normal operation
vdd vdd 0 {vdd}
ven envolt 0 {vdd}
vpd pdvolt 0 0
