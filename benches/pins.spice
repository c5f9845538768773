* supply and static pins, each through its driver's resistance
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.1

Vgain0 gain0_drive 0 0
Rgain0 gain0_drive gain0 1k
Vgain1 gain1_drive 0 0
Rgain1 gain1_drive gain1 1k
Vgain2 gain2_drive 0 0
Rgain2 gain2_drive gain2 1k
Vgain3 gain3_drive 0 0
Rgain3 gain3_drive gain3 1k
Vgain4 gain4_drive 0 0
Rgain4 gain4_drive gain4 1k
Vgain5 gain5_drive 0 0
Rgain5 gain5_drive gain5 1k
Vgain6 gain6_drive 0 0
Rgain6 gain6_drive gain6 1k

* mid trim code 8
Vtrim0 trim0_drive 0 0
Rtrim0 trim0_drive trim0 1k
Vtrim1 trim1_drive 0 0
Rtrim1 trim1_drive trim1 1k
Vtrim2 trim2_drive 0 0
Rtrim2 trim2_drive trim2 1k
Vtrim3 trim3_drive 0 {vdd}
Rtrim3 trim3_drive trim3 1k
