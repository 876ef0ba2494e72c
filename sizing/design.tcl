# Design choices read by sizing.tcl; every device size is derived from these.
set design {
    ibias_ua        5
    in_units        4
    ip_units        2
    unit_n          {w 20 l 20}
    unit_p          {w 85 l 20}
    branch_share    0.5
    steer_n_ratio   1.25
    steer_p_ratio   1.5
    steer_l         4
    shield_n        {w 40 l 0.5}
    cascode_n       {w 20 l 0.5}
    cascode_p       {w 40 l 0.5}
    offset_shield   32
    offset_n        66
    offset_p        16.5
    steer_gate_n    35
    clamp_ratio_p   1.5
    switch_n        {w 8 l 0.15}
    dummy_n         {w 4 l 0.15}
    switch_p        {w 10 l 0.35}
    clamp_n         {w 184 l 0.5}
    clamp_p         {w 1 l 0.8}
    decap           {w 10 l 20}
    decap_buffer    {w 30 l 20}
    gate_up_n       {w 8 l 0.35}
    gate_down_n     {w 1.4 l 0.15}
    inverter        {n {w 1 l 0.15} p {w 2 l 0.35}}
    delay           {n {w 0.84 l 0.3} p {w 2 l 0.35}}
    buffer_tail     {w 4 l 20}
    buffer_pair     {w 2 l 4}
    buffer_load     {w 8 l 1}
    buffer_pass     {w 60 l 0.5}
    buffer_sink     {w 24 l 20}
    buffer_miller   {w 22 l 22}
}
