# A kit file with every key but the size set.
kit: nokit
pdk_dir: nokit
supply_v: 3.3
devices: {nmos: n, pmos: p, photodiode: d, mim_cap: c}
spice: {mos: "X{name}", diode: "X{name}", cap: "X{name}"}
models: {library: "x.lib", sections: [tt]}
ci_corners: [{corner: tt, temp_c: 27}]
rc_corners: {tt: nominal}
bench: {}
