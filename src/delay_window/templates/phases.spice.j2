* ring_vco phase spacing at {{ corner.name }}
* Written by delay-window phases. The corner's .lib, .temp and .param lines and the
* extracted ring from signoff extract follow the title.
.options klu

* supplies, enable and control
Vdd vdd 0 pwl(0 0 1n {vdd})
Ven en 0 pwl(0 0 2n 0 2.05n {vdd})
Vctrl vctrl 0 {{ vctrl }}

* ring with its output loads
.param cload={{ cload }}
Xdut vdd 0 vctrl en {% for j in range(8) %}ck{{ j }} {% endfor %}{% for j in range(8) %}b{{ j }} {% endfor %}ring_vco
{% for net in ["ck", "b"] %}
{% for j in range(8) %}
C{{ net }}{{ j }} {{ net }}{{ j }} 0 {cload}
{% endfor %}
{% endfor %}

.control
set num_threads=1
save {% for j in range(8) %}v(xdut.p{{ j }}) {% endfor %}{% for j in range(8) %}v(ck{{ j }}) {% endfor %}{% for j in range(8) %}v(b{{ j }}) {% endfor %}

tran 5p {{ stop }}n 0 5p

* reference edge late in the run, then the next rising edge of every phase
meas tran tref when v(xdut.p0)={{ corner.vdd / 2 }} rise=last
meas tran tfirst when v(xdut.p0)={{ corner.vdd / 2 }} rise=1 from={{ stop - 12 }}n
meas tran tsecond when v(xdut.p0)={{ corner.vdd / 2 }} rise=2 from={{ stop - 12 }}n
let period = tsecond - tfirst
echo "period = $&period"
{% for net in ["xdut.p", "ck", "b"] %}
{% set label = net.replace("xdut.", "") %}
{% for j in range(8) %}
meas tran t{{ label }}{{ j }} when v({{ net }}{{ j }})={{ corner.vdd / 2 }} rise=1 from=$&tfirst
echo "{{ label }}{{ j }} = $&t{{ label }}{{ j }}"
{% endfor %}
{% endfor %}
.endc
.end
