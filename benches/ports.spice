* 50 ohm ports behind 100 fF pad and route estimates
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Cpadin rfin 0 100f
Xdut rfin rfout gain0 gain1 gain2 gain3 gain4 gain5 gain6
+ trim0 trim1 trim2 trim3 vdd 0 bukas
Cpadout rfout 0 100f
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
