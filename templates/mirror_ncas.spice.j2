{#- ------------------------------------------------------------------------ -#}
{#- mirror_ncas.spice.j2    cascoded NMOS mirror with end dummies            -#}
{#- ------------------------------------------------------------------------ -#}
{%- set finger_mem = w_mem / fingers %}
{%- set finger_cas = w_cas / fingers %}
{%- set nfet = "sky130_fd_pr__nfet_01v8" -%}
* {{ name }}: mirror_ncas w_mem={{ w_mem }} l_mem={{ l_mem }} w_cas={{ w_cas }} l_cas={{ l_cas }} fingers={{ fingers }} dummies={{ dummies }} gates={{ gates }}
.subckt {{ name }} casc1 casc2 drain1 drain2 {{ "gate1 gate2" if gates == "split" else "gate" }} vcasc vss
{%- for k in (1, 2) %}
{%- set gate = "gate%d" % k if gates == "split" else "gate" %}

* memory {{ k }} and its cascode
{%- for i in range(fingers) %}
xmem{{ k }}_{{ i }} drain{{ k }} {{ gate }} vss vss {{ nfet }} w={{ "%g" % finger_mem }} l={{ "%g" % l_mem }}
{%- endfor %}
{%- for i in range(fingers) %}
xcas{{ k }}_{{ i }} casc{{ k }} vcasc drain{{ k }} vss {{ nfet }} w={{ "%g" % finger_cas }} l={{ "%g" % l_cas }}
{%- endfor %}
{%- endfor %}
{%- if dummies %}

* end dummies, gates tied off; with odd fingers the inner ones face a drain
{%- for k in (1, 2) %}
{%- for j in range(dummies) %}
{%- set inner = "drain%d" % k if (fingers % 2 == 1 and j == dummies - 1) else "vss" %}
xdummy{{ k }}_{{ j }} {{ inner }} vss vss vss {{ nfet }} w={{ "%g" % finger_mem }} l={{ "%g" % l_mem }}
{%- endfor %}
{%- endfor %}
{%- endif %}
.ends {{ name }}
