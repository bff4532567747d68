# a clean pulse train: in rises at 1, 11, 21 ns, out follows 0.5 ns later
set case(edge_times)  {0 1e-9 1.1e-9 1.5e-9 1.6e-9 5e-9 11e-9 11.1e-9 11.5e-9 11.6e-9 15e-9 21e-9 21.1e-9 21.5e-9 21.6e-9 25e-9}
set case(edge_in)     {0 0 1.2 1.2 1.2 0 0 1.2 1.2 1.2 0 0 1.2 1.2 1.2 0}
set case(edge_out)    {0 0 0 0 1.2 1.2 0 0 0 1.2 1.2 0 0 0 1.2 1.2}

# reversed: the output edges lead the inputs by 0.5 ns
set case(reversed_starts) {1.5e-9 11.5e-9 21.5e-9}
set case(reversed_ends)   {1.0e-9 11.0e-9 21.0e-9}

# a falling output where a rising one is expected
set case(wrong_edge_out) {1.2 1.2 1.2 1.2 0 0 1.2 1.2 1.2 0 0 1.2 1.2 1.2 0 0}
