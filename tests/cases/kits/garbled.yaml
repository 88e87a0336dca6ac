kit: nokit
supply_v: [3.3
devices: {nmos: x
