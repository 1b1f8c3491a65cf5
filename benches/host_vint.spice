* HOST VINT
Vint vint_source 0 0.2
Rint vint_source vint 100
