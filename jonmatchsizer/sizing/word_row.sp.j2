* word_row: two word rows of cam16x10 with the loads of the other rows
{#- Generated per candidate by jonmatchsizer.sizing.word; values in SI units. #}

{{ header }}
{% for path in netlists %}
.include "{{ path }}"
{%- endfor %}

* ------------------------------------------------------------------------------
* Supplies and clocks
* ------------------------------------------------------------------------------

Vdd   vdd   0 {vdd}
Vddc  vddc  0 {vdd}
Vss   vss   0 0
Vclk  clk   0 pwl(0 {vdd} {{ t_fall }} {vdd} {{ t_fall + edge }} 0 {{ t_rise }} 0 {{ t_rise + edge }} {vdd}
+ {{ t_fall2 }} {vdd} {{ t_fall2 + edge }} 0 {{ t_rise2 }} 0 {{ t_rise2 + edge }} {vdd})
Vpcb  pcb   0 pwl(0 0 {{ t_fall }} 0 {{ t_fall + edge }} {vdd} {{ t_pre_on }} {vdd} {{ t_pre_on + edge }} 0
+ {{ t_fall2 }} 0 {{ t_fall2 + edge }} {vdd} {{ t_pre_on2 }} {vdd} {{ t_pre_on2 + edge }} 0)
Vse   se    0 pwl(0 0 {{ t_se }} 0 {{ t_se + se_edge }} {vdd} {{ t_se_off }} {vdd} {{ t_se_off + se_edge }} 0
+ {{ t_se2 }} 0 {{ t_se2 + se_edge }} {vdd} {{ t_se_off2 }} {vdd} {{ t_se_off2 + se_edge }} 0)
Vsee  see   0 pwl(0 0 {{ t_early }} 0 {{ t_early + se_edge }} {vdd} {{ t_se_off }} {vdd} {{ t_se_off + se_edge }} 0
+ {{ t_se2 }} 0 {{ t_se2 + se_edge }} {vdd} {{ t_se_off2 }} {vdd} {{ t_se_off2 + se_edge }} 0)
Vwl   wl    0 0
Vrst  vrst  0 0

* ------------------------------------------------------------------------------
* Search lines, with the gates and wire of the other rows
* ------------------------------------------------------------------------------

* both edges follow their CLK edge by the same delay, as one clock buffer,
* clocked gate and driver make them; the second search is row A's word
{% for line in search_lines %}
V{{ line.name }} {{ line.name }} 0 pwl(0 0 {{ t_sl }} 0 {{ t_sl + sl_edge }} {{ '{vdd}' if line.high else 0 }} {{ t_sl_off }} {{ '{vdd}' if line.high else 0 }} {{ t_sl_off + sl_edge }} 0 {{ t_sl2 }} 0 {{ t_sl2 + sl_edge }} {{ '{vdd}' if line.next else 0 }} {{ t_sl_off2 }} {{ '{vdd}' if line.next else 0 }} {{ t_sl_off2 + sl_edge }} 0)
C{{ line.name }} {{ line.name }} 0 {{ c_sl }}
{%- endfor %}

* ------------------------------------------------------------------------------
* Rows: a one-miss row (A), a matching row with a parity error (B) and a
* matching row (C) whose ML is drained by a fixed current to read its load
* ------------------------------------------------------------------------------
{% for row in rows %}
X{{ row.name }} wl vrst pcb se clk err match_{{ row.name }} matchh_{{ row.name }} pe_{{ row.name }}
+ {{ bit_ports }}
+ vdd vss cam_word
{%- if not extracted %}
C{{ row.name }}ml {{ row.instance }}.ml 0 {{ c_ml_wire }}
C{{ row.name }}pl {{ row.instance }}.pl 0 {{ c_pl_wire }}
{%- endif %}
{%- endfor %}

{%- if final %}
Bdis {{ row_c }}.ml 0 i={{ drain_current }} * u(time - {{ t_drain }}) * (1 - exp(-v({{ row_c }}.ml) / 0.05))
{%- endif %}

.ic {{ initial }}

* ------------------------------------------------------------------------------
* Error line: the other rows' drains, wire, precharge, keeper and merging NAND4,
* whose other three lines stay precharged, and the PERR latch's input
* ------------------------------------------------------------------------------

Cerr  err   0 {{ c_err_rows }}
Cwire err   0 {{ c_err_wire }}
Xerr  err   pcb  perr vdd vss err_load
Cperr perr  0 {{ c_perr }}

* ------------------------------------------------------------------------------
* Decision copies of ml_sense: a row's ML plus an offset, the probed SE or the
* SE one trim step early, and CLK. A copy's decision is read at its master
* node Y, which closes when SE rises; OUT_H follows it through the slave.
* ------------------------------------------------------------------------------
{% for copy in copies %}
E{{ copy.name }} l{{ copy.name }} 0 vol='v({{ copy.row }}.ml) {{ copy.sign }} {{ copy.offset }}'
X{{ copy.name }} l{{ copy.name }} {{ copy.se }} clk o{{ copy.name }} h{{ copy.name }} m{{ copy.name }} vddc vss ml_sense
{%- endfor %}
{%- if bisect %}
Voffa  offa  0 dc 0
Voffb  offb  0 dc 0
Voffea offea 0 dc 0
Voffeb offeb 0 dc 0
{%- endif %}

* sense threshold: the line level at which the sense PMOS pulls X to half
* supply against the reference stack, with the sense's own reset off (CLK and
* SE low)
Vline line 0 {vdd}
Xtrip line vss vss otrip htrip mtrip vddc vss ml_sense
Xref  xtrip.x vddc vss trip_ref

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
dc vline 0 {{ vdd }} 0.01
meas dc vtrip when v(xtrip.x)={{ vdd / 2 }}
set vtrip_text = "$&vtrip"
tran {{ step_time }} {{ t_stop }}
meas tran t_sl     when v({{ probe_line }})={{ vdd / 2 }} rise=1
meas tran t_ml     when v({{ row_a }}.ml)=$vtrip_text fall=1
meas tran t_se50   when v(se)={{ vdd / 2 }} rise=1
meas tran t_match  when v(match_b)={{ vdd / 2 }} rise=1
{%- if clean %}
meas tran err_min  min v(err) from={{ t_fall }} to={{ t_rise }}
meas tran perr_max max v(perr) from={{ t_fall }} to={{ t_rise }}
meas tran matcha_max max v(match_a) from={{ t_fall }} to={{ t_rise }}
meas tran pea_max  max v(pe_a) from={{ t_fall }} to={{ t_rise }}
echo "err_min = $&err_min"
echo "perr_max = $&perr_max"
echo "matcha_max = $&matcha_max"
echo "pea_max = $&pea_max"
{%- else %}
meas tran t_perr   when v(perr)={{ vdd / 2 }} rise=1
{%- endif %}
meas tran t_pcb    when v(pcb)={{ vdd / 2 }} fall=1 from={{ t_rise }}
meas tran t_mlpre  when v({{ row_a }}.ml)={{ 0.95 * vdd }} rise=1 from={{ t_rise }}
{%- if final %}
meas tran v_cml0   find v({{ row_c }}.ml) at={{ t_drain }}
meas tran t_cml    when v({{ row_c }}.ml)=$vtrip_text fall=1
{%- endif %}
{%- if not clean %}
meas tran t_errpre when v(err)={{ 0.95 * vdd }} rise=1 from={{ t_rise }}
{%- endif %}
meas tran t_mfall  when v(match_b)={{ vdd / 2 }} fall=1 from={{ t_rise }}
meas tran t_xml    when v({{ row_a }}.xsm{{ joint }}x)={{ reset_level }} fall=1 from={{ t_rise }}
meas tran t_xpl    when v({{ row_a }}.xsp{{ joint }}x)={{ reset_level }} fall=1 from={{ t_rise }}
meas tran match2   max v(match_a) from={{ t_fall2 }} to={{ t_rise2 }}
meas tran held2    find v(matchh_a) at={{ t_held }}
meas tran pe2      max v(pe_a) from={{ t_fall2 }} to={{ t_held }}
meas tran e_vdd    integ i(vdd) from=0 to={{ t_energy }}
{%- for line in search_lines %}
meas tran e_{{ line.name }} integ i(v{{ line.name }}) from=0 to={{ t_rise }}
{%- endfor %}
{%- for copy in copies %}
meas tran d_{{ copy.name }} find v(x{{ copy.name }}.y) at={{ t_decided if copy.se == 'se' else t_decided_early }}
{%- endfor %}
let miss_ps   = (t_ml - t_sl) * 1e12
let latch_ps  = (t_match - t_se50) * 1e12
{%- if not clean %}
let parity_ps = (t_perr - t_match) * 1e12
{%- endif %}
let mlpre_ps  = (t_mlpre - {{ t_rise }}) * 1e12
let pre_ps    = (t_mlpre - t_pcb) * 1e12
{%- if final %}
let cml_ff    = {{ drain_current }} * (t_cml - {{ t_drain }}) / (v_cml0 - $vtrip_text) * 1e15
{%- endif %}
{%- if not clean %}
let errpre_ps = (t_errpre - {{ t_rise }}) * 1e12
{%- endif %}
let mfall_ps  = (t_mfall - {{ t_rise }}) * 1e12
let reset_ml_ps = (t_xml - {{ t_rise }}) * 1e12
let reset_pl_ps = (t_xpl - {{ t_rise }}) * 1e12
let energy_fj = -(e_vdd{% for line in search_lines %} + e_{{ line.name }}{% endfor %}) * {{ vdd }} * 1e15
echo "miss_ps = $&miss_ps"
echo "latch_ps = $&latch_ps"
{%- if not clean %}
echo "parity_ps = $&parity_ps"
{%- endif %}
echo "mlpre_ps = $&mlpre_ps"
echo "pre_ps = $&pre_ps"
{%- if final %}
echo "cml_ff = $&cml_ff"
{%- endif %}
{%- if not clean %}
echo "errpre_ps = $&errpre_ps"
{%- endif %}
echo "mfall_ps = $&mfall_ps"
echo "reset_ml_ps = $&reset_ml_ps"
echo "reset_pl_ps = $&reset_pl_ps"
echo "match2_v = $&match2"
echo "held2_v = $&held2"
echo "pe2_v = $&pe2"
echo "energy_fj = $&energy_fj"
{%- for copy in copies %}
echo "d_{{ copy.name }} = $&d_{{ copy.name }}"
{%- endfor %}
{%- if bisect %}

* offsets stepped with alter on DC sources, so no reset redraws the circuit;
* the loop's vectors live in the const plot, which every tran plot can see
setplot const
let lo_a = 0
let hi_a = {{ span }}
let lo_b = 0
let hi_b = {{ span }}
let lo_ea = 0
let hi_ea = {{ span }}
let lo_eb = 0
let hi_eb = {{ span }}
let step = 0
while step < {{ steps }}
  setplot const
  let mid_a = (lo_a + hi_a) / 2
  let mid_b = (lo_b + hi_b) / 2
  let mid_ea = (lo_ea + hi_ea) / 2
  let mid_eb = (lo_eb + hi_eb) / 2
  alter voffa dc = $&mid_a
  alter voffb dc = $&mid_b
  alter voffea dc = $&mid_ea
  alter voffeb dc = $&mid_eb
  tran {{ step_time }} {{ t_decided + 50e-12 }}
  meas tran qa find v(xfa.y) at={{ t_decided }}
  meas tran qb find v(xfb.y) at={{ t_decided }}
  meas tran qea find v(xea.y) at={{ t_decided_early }}
  meas tran qeb find v(xeb.y) at={{ t_decided_early }}
  set qa_text = "$&qa"
  set qb_text = "$&qb"
  set qea_text = "$&qea"
  set qeb_text = "$&qeb"
  destroy
  setplot const
  if $qa_text < {{ vdd / 2 }}
    let lo_a = mid_a
  else
    let hi_a = mid_a
  end
  if $qb_text > {{ vdd / 2 }}
    let lo_b = mid_b
  else
    let hi_b = mid_b
  end
  if $qea_text < {{ vdd / 2 }}
    let lo_ea = mid_ea
  else
    let hi_ea = mid_ea
  end
  if $qeb_text > {{ vdd / 2 }}
    let lo_eb = mid_eb
  else
    let hi_eb = mid_eb
  end
  let step = step + 1
end
let miss_mv = lo_a * 1000
let match_mv = lo_b * 1000
let early_miss_mv = lo_ea * 1000
let early_match_mv = lo_eb * 1000
echo "miss_mv = $&miss_mv"
echo "match_mv = $&match_mv"
echo "early_miss_mv = $&early_miss_mv"
echo "early_match_mv = $&early_match_mv"
{%- endif %}
.endc
.end
