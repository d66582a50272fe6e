{#- ------------------------------------------------------------------------ -#}
{#- memory_noise.spice.j2    gate noise of a memory at its sample           -#}
{#- ------------------------------------------------------------------------ -#}
memory noise at {{ celsius }} C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
{%- for model in models %}
.include {{ model }}
{%- endfor %}
.temp {{ celsius }}

* the memory diode-connected through a closed sample switch onto its storage
vsupply vdd 0 {{ vdd }}
vclose close 0 {{ vdd }}
vclose_b close_b 0 0
ipedestal vdd drain dc {{ pedestal }} ac 1
xmemory drain gate 0 0 sky130_fd_pr__nfet_01v8 w={{ w }} l={{ l }}
xsample_n drain close gate 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xsample_p drain close_b gate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
cstorage gate 0 {{ storage }}f

.control
op
let gm = @m.xmemory.msky130_fd_pr__nfet_01v8[gm]
echo "memory_gm = $&gm"
noise v(gate) ipedestal dec 20 1 1e12
setplot noise2
echo "gate_noise = $&onoise_total"
.endc
.end
