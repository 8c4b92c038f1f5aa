* bench pins of the concorr channel
* Sources and loads follow the bench conditions of the architecture. The deck sets vdd, isig, rs,
* cdl, gain_code, offs_code and the EN source (ven), places the channel after these pins, settled or
* the whole macro, and reads VDD current from vdd alone: the bias current, the references and the
* codes come from pins, which the figures exclude.

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0
vpins pins 0 {vdd}

* references
iibias pins IBIAS 10u
ribias pins IBIAS 10meg
vmid vmid_source 0 0.9
rmid vmid_source VMID 50
vwe vwe_source 0 0.65
rwe vwe_source VWE 50

* reference clock, high is phase A; ref_level holds a phase for .noise
.param ref_level=0
vref ref_source 0 dc {ref_level} pulse(0 {vdd} 1u 1n 1n 4.999u 10u)
rref ref_source REF 1k
ren en_source EN 1k

* trim codes
vgain0 gain0_source 0 {vdd*(gain_code-2*floor(gain_code/2))}
vgain1 gain1_source 0 {vdd*(floor(gain_code/2)-2*floor(gain_code/4))}
vgain2 gain2_source 0 {vdd*(floor(gain_code/4)-2*floor(gain_code/8))}
vgain3 gain3_source 0 {vdd*(floor(gain_code/8)-2*floor(gain_code/16))}
vgain4 gain4_source 0 {vdd*floor(gain_code/16)}
rgain0 gain0_source GAIN0 1k
rgain1 gain1_source GAIN1 1k
rgain2 gain2_source GAIN2 1k
rgain3 gain3_source GAIN3 1k
rgain4 gain4_source GAIN4 1k
voffs0 offs0_source 0 {vdd*(offs_code-2*floor(offs_code/2))}
voffs1 offs1_source 0 {vdd*(floor(offs_code/2)-2*floor(offs_code/4))}
voffs2 offs2_source 0 {vdd*(floor(offs_code/4)-2*floor(offs_code/8))}
voffs3 offs3_source 0 {vdd*(floor(offs_code/8)-2*floor(offs_code/16))}
voffs4 offs4_source 0 {vdd*floor(offs_code/16)}
roffs0 offs0_source OFFS0 1k
roffs1 offs1_source OFFS1 1k
roffs2 offs2_source OFFS2 1k
roffs3 offs3_source OFFS3 1k
roffs4 offs4_source OFFS4 1k

* cell, with an ammeter at WE
vsensor WE cell_we 0
xcell cell_we RE CE sensor isig={isig} rs={rs} cdl={cdl}

* output load
cload VOUT 0 10p
rload VOUT 0 1meg
