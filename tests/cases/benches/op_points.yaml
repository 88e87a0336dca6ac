# Op-point figures of the benches' schematic runs (sky130A, ngspice 45, written by
# benches.run on this machine), one entry per CI corner: the inputs of the hand-check tests.
tt:
  temp_c: 27
  chain_gain:
    vrst: 1.8
    vpd: 1.8
    vsn: 1.8
    vcol: 0.7617466
    vout: 1.752896
    icol: 2.950096e-06
    sf_gm: 3.841804e-05
    sf_gmbs: 6.802679e-06
    sf_gds: 9.069885e-07
    sel_gm: 1.32904e-06
    sel_gmbs: 3.091451e-07
    sel_gds: 0.0003515162
    rst_vgs: 1.5
    rst_vth: 1.172608
    sink_out_gds: 1.515613e-07
    buf_sf_gm: 3.932361e-05
    buf_sf_gds: 9.879605e-07
    buf_src_gds: 4.550052e-08
    npts: 3.0
    gain: 0.8047487
    pd_slope: 0.9999997
    sn_slope: 0.9999996
  bias_current:
    icol: 2.950096e-06
    ipix: 2.950183e-06
    vcol: 0.7617466
    sink_out_gds: 1.515613e-07
    sink_out_vds: 0.7613067
    sink_ref_gds: 5.591116e-08
    sink_ref_vds: 1.334121
ss:
  temp_c: 85
  chain_gain:
    vrst: 1.8
    vpd: 1.8
    vsn: 1.8
    vcol: 0.7405587
    vout: 1.699283
    icol: 2.938558e-06
    sf_gm: 3.167382e-05
    sf_gmbs: 5.992971e-06
    sf_gds: 7.820482e-07
    sel_gm: 1.370953e-06
    sel_gmbs: 3.570166e-07
    sel_gds: 0.0002608597
    rst_vgs: 1.5
    rst_vth: 1.18252
    sink_out_gds: 1.983831e-07
    buf_sf_gm: 3.509111e-05
    buf_sf_gds: 8.335077e-07
    buf_src_gds: 4.562668e-08
    npts: 3.0
    gain: 0.7936625
    pd_slope: 0.9999985
    sn_slope: 0.9999984
  bias_current:
    icol: 2.938558e-06
    ipix: 2.938643e-06
    vcol: 0.7405587
    sink_out_gds: 1.983831e-07
    sink_out_vds: 0.7401205
    sink_ref_gds: 5.48454e-08
    sink_ref_vds: 1.383804
ff:
  temp_c: -20
  chain_gain:
    vrst: 1.8
    vpd: 1.8
    vsn: 1.8
    vcol: 0.7898828
    vout: 1.796223
    icol: 2.959116e-06
    sf_gm: 4.649326e-05
    sf_gmbs: 7.686489e-06
    sf_gds: 1.038533e-06
    sel_gm: 1.258294e-06
    sel_gmbs: 2.611603e-07
    sel_gds: 0.0004571446
    rst_vgs: 1.5
    rst_vth: 1.14918
    sink_out_gds: 1.257115e-07
    buf_sf_gm: 4.350118e-05
    buf_sf_gds: 1.174871e-06
    buf_src_gds: 4.692311e-08
    npts: 3.0
    gain: 0.8140972
    pd_slope: 0.9999998
    sn_slope: 0.9999998
  bias_current:
    icol: 2.959116e-06
    ipix: 2.959198e-06
    vcol: 0.7898828
    sink_out_gds: 1.257115e-07
    sink_out_vds: 0.7894415
    sink_ref_gds: 5.711047e-08
    sink_ref_vds: 1.289037
