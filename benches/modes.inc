* ramped supply, then EN low at 14 us for standby and PD high at 22 us for power-down
vdd vdd 0 pwl(0 0 10u {vdd})
ven envolt 0 pwl(0 0 10u {vdd} 14u {vdd} 14.01u 0)
vpd pdvolt 0 pwl(0 0 22u 0 22.01u {vdd})
