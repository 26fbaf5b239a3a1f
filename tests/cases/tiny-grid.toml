[device]
w_um = 10.0
diffusion_um = 0.29

[tiny]
temps_c = [27]
l_um = [0.15, 0.5, 1.0]
vgs_v = {start = 0.0, stop = 1.8, step = 0.3}
vds_v = {start = 0.0, stop = 1.8, step = 0.6}
vsb_v = [0.0, 0.4]
noise_vgs_v = [0.6, 1.2]
noise_vds_v = [0.9]
