* the code pins of the macro, at the codes of the process
xl1d3 l1d3 vdd codepin on={bit(lim1_code, 3)}
xl1d2 l1d2 vdd codepin on={bit(lim1_code, 2)}
xl1d1 l1d1 vdd codepin on={bit(lim1_code, 1)}
xl1d0 l1d0 vdd codepin on={bit(lim1_code, 0)}
xl2d3 l2d3 vdd codepin on={bit(lim2_code, 3)}
xl2d2 l2d2 vdd codepin on={bit(lim2_code, 2)}
xl2d1 l2d1 vdd codepin on={bit(lim2_code, 1)}
xl2d0 l2d0 vdd codepin on={bit(lim2_code, 0)}
xl3d3 l3d3 vdd codepin on={bit(lim3_code, 3)}
xl3d2 l3d2 vdd codepin on={bit(lim3_code, 2)}
xl3d1 l3d1 vdd codepin on={bit(lim3_code, 1)}
xl3d0 l3d0 vdd codepin on={bit(lim3_code, 0)}
xl4d3 l4d3 vdd codepin on={bit(lim4_code, 3)}
xl4d2 l4d2 vdd codepin on={bit(lim4_code, 2)}
xl4d1 l4d1 vdd codepin on={bit(lim4_code, 1)}
xl4d0 l4d0 vdd codepin on={bit(lim4_code, 0)}
xl5d3 l5d3 vdd codepin on={bit(lim5_code, 3)}
xl5d2 l5d2 vdd codepin on={bit(lim5_code, 2)}
xl5d1 l5d1 vdd codepin on={bit(lim5_code, 1)}
xl5d0 l5d0 vdd codepin on={bit(lim5_code, 0)}
xs4 s4 vdd codepin on={bit(slope_code, 4)}
xs3 s3 vdd codepin on={bit(slope_code, 3)}
xs2 s2 vdd codepin on={bit(slope_code, 2)}
xs1 s1 vdd codepin on={bit(slope_code, 1)}
xs0 s0 vdd codepin on={bit(slope_code, 0)}
