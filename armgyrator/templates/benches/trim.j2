{# The trim search that every generated bench of bpf shares: the deck's circuit, the search at the
   trim's temperature and supply, and the codes held at the corner afterwards. #}
{% macro set_bits(port, value, bits) %}
{% for k in range(bits) %}
let drive = floor({{ value }} / {{ 2 ** k }}) % 2 * const.level
alter v{{ port }}{{ k }} dc = $&drive
{% endfor %}
{% endmacro %}
{% macro peak_at(name) %}
let peak_index = 0
let point = 1
while point < length(response)
  if response[point] > response[peak_index]
    let peak_index = point
  end
  let point = point + 1
end
* A parabola through the peak sample and its neighbours places the peak between samples
let {{ name }} = real(frequency[peak_index])
if (peak_index > 0) & (peak_index < length(response) - 1)
  let before = response[peak_index - 1]
  let after = response[peak_index + 1]
  let bend = before - 2 * response[peak_index] + after
  if bend < 0
    let {{ name }} = {{ name }} + 0.25 * (before - after) / bend * real(frequency[peak_index + 1] - frequency[peak_index - 1])
  end
end
{% endmacro %}
{% macro g_sweep() %}
* Signed g from Re(Y) at out, g = 2 G / (omega dB/domega) where B crosses zero. A sweep without a
* resonance gives g = 1, a tank too damped to ring.
ac lin {{ g_points }} {{ g_start }} {{ g_stop }}
let admittance = 1 / v(out)
let susceptance = imag(admittance)
let conductance = real(admittance)
let slope = deriv(susceptance)
let search_zero = 0
meas ac search_zero when susceptance=0 cross=1
let g = 1
if search_zero > 0
  meas ac search_conductance find conductance at=$&search_zero
  meas ac search_slope find slope at=$&search_zero
  let g = 2 * search_conductance / (search_zero * search_slope)
end
{% endmacro %}
{% macro open_input() %}
alter rsource = {{ open_ohm }}
alter @vsource[acmag] = 0
alter @iprobe[acmag] = 1
{%- endmacro %}
{% macro driven_input() %}
alter rsource = {{ source_ohm }}
alter @vsource[acmag] = 1
alter @iprobe[acmag] = 0
{%- endmacro %}
{% macro fine_band(centre) %}
* Fine window about the centre, with the peak, its unwrapped phase and the -3 dB edges
let const.start_hz = {{ centre }} * {{ 1 - fine_span }}
let const.stop_hz = {{ centre }} * {{ 1 + fine_span }}
ac lin {{ fine_points }} $&const.start_hz $&const.stop_hz
let transfer = v(out) / v(in)
let response = db(transfer)
let turn = cph(transfer)
meas ac peak max response
{{ peak_at('fc') }}let peak_turn = turn[peak_index]
let band_low = 0
let band_high = 0
meas ac band_low when response=peak-3 rise=last to=$&fc
meas ac band_high when response=peak-3 fall=1 from=$&fc
{% endmacro %}
{% macro whole_band() %}
* Whole sweep, then a fine window at its peak. The whole sweep's edges stand in for any beyond the window,
* and the caller's const plot must hold whole_low and whole_high.
ac dec {{ wide_points }} {{ wide_start }} {{ wide_stop }}
let response = db(v(out) / v(in))
meas ac wide_peak max response
{{ peak_at('wide_fc') }}let wide_low = 0
let wide_high = 0
meas ac wide_low when response=wide_peak-3 rise=last to=$&wide_fc
meas ac wide_high when response=wide_peak-3 fall=1 from=$&wide_fc
let const.whole_low = wide_low
let const.whole_high = wide_high

{{ fine_band('wide_fc') }}if band_low = 0
  let band_low = const.whole_low
end
if band_high = 0
  let band_high = const.whole_high
end
{% endmacro %}
{% macro clamp(code, top) %}
if {{ code }} > {{ top }}
  let {{ code }} = {{ top }}
end
if {{ code }} < 0
  let {{ code }} = 0
end
{% endmacro %}
{% macro step(code, codes) %}
if const.high = {{ codes }}
  let {{ code }} = {{ code }} + const.stride
  let const.stride = 2 * const.stride
else
  if const.low = -1
    let {{ code }} = {{ code }} - const.stride
    let const.stride = 2 * const.stride
  else
    let {{ code }} = floor((const.low + const.high) / 2)
  end
end
{{ clamp(code, codes - 1) }}
{%- endmacro %}
{% macro record() %}
let const.sweeps = const.sweeps + 1
let seen = real(v(temp_probe)[0])
if abs(seen - {{ trim_temp }}) > abs(const.seen_temp - {{ trim_temp }})
  let const.seen_temp = seen
end
let seen = real(v(supply_probe)[0])
if abs(seen - {{ trim_vdd }}) > abs(const.seen_vdd - {{ trim_vdd }})
  let const.seen_vdd = seen
end
{% endmacro %}
{% macro circuit(supply_ac=false, supply='vdd', ground='0') %}
vdd vdd 0 {vdd}{{ ' ac 0' if supply_ac }}
vsource source {{ ground }} dc 0 ac 1
rsource source in {{ source_ohm }}
iprobe {{ ground }} out dc 0 ac 0
cload out {{ ground }} {{ load }}

* Code inputs, each at 0 V or at the supply
{% for k in range(ca_bits) %}
vca{{ k }} ca{{ k }} {{ ground }} 0
{% endfor %}
{% for k in range(q_bits) %}
vq{{ k }} q{{ k }} {{ ground }} 0
{% endfor %}
{% for k in range(rx_bits) %}
vrx{{ k }} rx{{ k }} {{ ground }} 0
{% endfor %}

xdut in out {% for k in range(ca_bits) %}ca{{ k }} {% endfor %}{% for k in range(q_bits) %}q{{ k }} {% endfor %}{% for k in range(rx_bits) %}rx{{ k }} {% endfor %}{{ supply }} {{ ground }} bpf

* Temperature and supply of every analysis. Both sources are linear in v(one), so in an AC sweep their
* outputs carry the temperature and the supply at which the sweep's operating point was found.
vone one 0 dc 1 ac 1
* A node held only by a voltage source makes ngspice's pole-zero analysis report the input as shorted
rone one 0 1meg
btemp temp_probe 0 v = temper * v(one)
bsupply supply_probe 0 v = v(vdd) * v(one)

* Each operating point starts with gmin stepping. The first plain Newton pass can meet a singular matrix
* at an inner node of the sum bar's resistor model, which voids the run.
.option noopiter
{% endmacro %}
{% macro hold(ca, q, rx) %}
{{ set_bits('ca', ca, ca_bits) }}
{{ set_bits('q', q, q_bits) }}
{{ set_bits('rx', rx, rx_bits) }}
{%- endmacro %}
{% macro search(ca_codes=none, neighbours=()) %}
{% set ca_codes = range(codes) if ca_codes is none else ca_codes %}
{% set q_order = (ca_codes | list + neighbours | list) | unique | sort %}
* State of the search in the const plot, which outlives every analysis. A vector must exist there
* before a later plot can assign const.NAME.
setplot const
let corner_temp = 0
let corner_vdd = 0
let aim = vector({{ codes }})
let start_q = vector({{ codes }})
let start_rx = vector({{ codes }})
{% for row in table %}
let aim[{{ row.ca }}] = {{ row.aim }}
let start_q[{{ row.ca }}] = {{ row.q }}
let start_rx[{{ row.ca }}] = {{ row.rx }}
{% endfor %}
* Ca codes that the search trims, in order, and those whose Q code it also finds for their neighbours'
* ceilings. Both lists are as long as the bank, since ngspice reads a vector of one entry as a scalar.
let order = vector({{ codes }})
let q_order = vector({{ codes }})
let searched = vector({{ codes }}) * 0
{% for ca in ca_codes %}
let order[{{ loop.index0 }}] = {{ ca }}
{% endfor %}
{% for ca in q_order %}
let q_order[{{ loop.index0 }}] = {{ ca }}
let searched[{{ ca }}] = 1
{% endfor %}
let at = 0
let chosen_q = vector({{ codes }}) * 0
let chosen_rx = vector({{ codes }}) * 0
let centre = vector({{ codes }}) * 0 + {{ g_centre }}
let accepted = vector({{ codes }}) * 0
let ceiling = vector({{ codes }}) * 0
let seen_temp = {{ trim_temp }}
let seen_vdd = {{ trim_vdd }}
let sweeps = 0
let level = 0
let ca = 0
let q = 0
let rx = 0
let low = 0
let high = 0
let stride = 0
let q_offset = 0
let rx_offset = 0
let miss = 0
let score = 0
let gap = 0
let next_gap = 0
let start_hz = 0
let stop_hz = 0
{% if caller is defined %}
{{ caller() }}
{% endif %}

* Corner's temperature and supply
op
let const.corner_temp = v(temp_probe)
let const.corner_vdd = v(supply_probe)

* Trim at 27 C and 1.2 V. A reset would rebuild the circuit at the corner's temperature and supply, so
* the search changes codes with alter only.
option temp={{ trim_temp }}
alter vdd dc = {{ trim_vdd }}
let const.level = {{ trim_vdd }}

* Q code on signed g from Re(Y) at out, with in open
{{ open_input() }}
let const.at = 0
while const.at < {{ q_order | length }}
  let const.ca = const.q_order[const.at]
{{ set_bits('ca', 'const.ca', ca_bits) | indent(2, true) }}
  let const.low = -1
  let const.high = {{ q_codes }}
  * Each Ca code starts from its table code, moved by the offset that the code before it found
  let const.q = const.start_q[const.ca] + const.q_offset
{{ clamp('const.q', q_codes - 1) | indent(2, true) }}  let const.stride = 1
  let const.miss = 1e9
  while const.high - const.low > 1
{{ set_bits('q', 'const.q', q_bits) | indent(4, true) }}
{{ g_sweep() | indent(4, true) }}{{ record() | indent(4, true) }}    if abs(g - const.aim[const.ca]) < const.miss
      let const.miss = abs(g - const.aim[const.ca])
      let const.chosen_q[const.ca] = const.q
      if search_zero > 0
        let const.centre[const.ca] = search_zero
      end
    end

    * g falls as the code adds current. Stride outwards until the aim is bracketed, then bisect.
    if g > const.aim[const.ca]
      let const.low = const.q
    else
      let const.high = const.q
    end
    {{ step('const.q', q_codes) | indent(4) | trim }}
  end
  let const.q_offset = const.chosen_q[const.ca] - const.start_q[const.ca]
  let const.at = const.at + 1
end

* Q ceiling of each Ca code, so that its band still meets the bands of its searched neighbours
let const.at = 0
while const.at < {{ ca_codes | length }}
  let const.ca = const.order[const.at]
  let const.gap = 0
  * Nested, since ngspice evaluates both sides of & and a code past either end has no entry
  if const.ca > 0
    if const.searched[const.ca - 1] > 0
      let const.gap = abs(const.centre[const.ca] - const.centre[const.ca - 1]) / (const.centre[const.ca] + const.centre[const.ca - 1])
    end
  end
  if const.ca < {{ codes - 1 }}
    if const.searched[const.ca + 1] > 0
      let const.next_gap = abs(const.centre[const.ca] - const.centre[const.ca + 1]) / (const.centre[const.ca] + const.centre[const.ca + 1])
      if const.next_gap > const.gap
        let const.gap = const.next_gap
      end
    end
  end
  * Codes that share one fc, or a code without a searched neighbour, give no ceiling
  let const.ceiling[const.ca] = 1e6
  if const.gap > 0
    let const.ceiling[const.ca] = 1 / (2 * const.gap)
  end
  let const.at = const.at + 1
end

* Rx code for loaded Q and gain, from {{ source_ohm }} ohm
{{ driven_input() }}
let const.at = 0
while const.at < {{ ca_codes | length }}
  let const.ca = const.order[const.at]
{{ set_bits('ca', 'const.ca', ca_bits) | indent(2, true) }}
  let const.q = const.chosen_q[const.ca]
{{ set_bits('q', 'const.q', q_bits) | indent(2, true) }}
  let const.low = -1
  let const.high = {{ rx_codes }}
  let const.rx = const.start_rx[const.ca] + const.rx_offset
{{ clamp('const.rx', rx_codes - 1) | indent(2, true) }}  let const.stride = 1
  let const.score = -1e9
  let const.chosen_rx[const.ca] = const.rx
  while const.high - const.low > 1
{{ set_bits('rx', 'const.rx', rx_bits) | indent(4, true) }}
    let const.start_hz = const.centre[const.ca] * {{ 1 - rx_span }}
    let const.stop_hz = const.centre[const.ca] * {{ 1 + rx_span }}
    ac lin {{ rx_points }} $&const.start_hz $&const.stop_hz
{{ record() | indent(4, true) }}
    let transfer = v(out) / v(in)
    let response = db(transfer)
    * The phase is unwrapped along the sweep, so that a peak near 180 degrees cannot read as -180
    let turn = cph(transfer)
    meas ac search_peak max response
{{ peak_at('search_centre') | indent(4, true) }}    let search_turn = turn[peak_index]
    let search_low = 0
    let search_high = 0
    meas ac search_low when response=search_peak-3 rise=last to=$&search_centre
    meas ac search_high when response=search_peak-3 fall=1 from=$&search_centre
    let quality = 0
    if (search_low > 0) & (search_high > 0)
      let quality = search_centre / (search_high - search_low)
    end

    * Margins of loaded Q, of gain and of the ceiling. Loaded Q rises with the code and the other two fall.
    let rising = (quality - {{ q_min }}) / {{ q_min }}
    let falling = (search_peak - {{ gain_min_db }}) / {{ gain_span_db }}
    let room = (const.ceiling[const.ca] - quality) / const.ceiling[const.ca]
    if room < falling
      let falling = room
    end
    let margin = rising
    if falling < margin
      let margin = falling
    end

    * A peak whose phase lies near 180 degrees is a tank with net gain, which only more damping mends
    let accept = 1
    if abs(search_turn) > pi / 2
      let accept = 0
      let margin = -1e6
    end
    if margin > const.score
      let const.score = margin
      let const.chosen_rx[const.ca] = const.rx
      let const.accepted[const.ca] = accept
    end

    if (accept > 0) & (rising < falling)
      let const.low = const.rx
    else
      let const.high = const.rx
    end
    {{ step('const.rx', rx_codes) | indent(4) | trim }}
  end
  let const.rx_offset = const.chosen_rx[const.ca] - const.start_rx[const.ca]
  let const.at = const.at + 1
end

* Codes held at the corner's temperature and supply
option temp=$&const.corner_temp
alter vdd dc = $&const.corner_vdd
let const.level = const.corner_vdd
{% endmacro %}
