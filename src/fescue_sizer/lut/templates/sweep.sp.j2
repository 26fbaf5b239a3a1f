lut {{ device }} {{ corner }}
.lib "{{ library }}" {{ corner }}
.param length={{ first_length }} width={{ width }}

* NOISY=0 ON THE SENSE RESISTOR
* Its 1 ohm turns the drain noise current into the output voltage, and its own thermal
* noise would be 30 times the device's.
xm d g s b sky130_fd_pr__{{ device }} l={length} w={width} ad={{ '{' }}width*{{ diffusion }}{{ '}' }} as={{ '{' }}width*{{ diffusion }}{{ '}' }} pd={{ '{' }}2*(width+{{ diffusion }}){{ '}' }} ps={{ '{' }}2*(width+{{ diffusion }}){{ '}' }}
rsense d drain 1 noisy=0
vd drain 0 0
vg g 0 0 ac 1
vs s 0 0
vb b 0 0

.control
set num_threads=1
set filetype=binary
set appendwrite
{% for block in blocks %}
* T = {{ block.temp }} C, L = {{ block.length }} um
alterparam length={{ block.length }}
reset
option temp={{ block.temp }}
save {{ vectors }}
{% for vb in block.vb %}
alter vb dc={{ vb }}
dc vg {{ sweep.vg_start }} {{ sweep.vg_stop }} {{ sweep.vg_step }} vd {{ sweep.vd_start }} {{ sweep.vd_stop }} {{ sweep.vd_step }}
write {{ dc_raw }}
destroy all
{% endfor %}
* The DC save list would also filter the noise vectors
delete all
alter vb dc=0
{% for point in noise %}
alter vd dc={{ point.vd }}
alter vg dc={{ point.vg }}
noise v(d) vg lin 2 10k 1meg
setplot previous
write {{ noise_raw }} onoise_spectrum
destroy all
{% endfor %}
alter vd dc=0
alter vg dc=0
{% endfor %}
echo lut done
.endc
.end
