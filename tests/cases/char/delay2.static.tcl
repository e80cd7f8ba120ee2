cell test_delay corner tt group static transients 11 points {
  {kind leakage state {A 0 S0 0 S1 0} end 20.5 values {leakage 10e-10}}
  {kind leakage state {A 0 S0 0 S1 1} end 20.5 values {leakage 11e-10}}
  {kind leakage state {A 0 S0 1 S1 0} end 20.5 values {leakage 12e-10}}
  {kind leakage state {A 0 S0 1 S1 1} end 20.5 values {leakage 13e-10}}
  {kind leakage state {A 1 S0 0 S1 0} end 20.5 values {leakage 14e-10}}
  {kind leakage state {A 1 S0 0 S1 1} end 20.5 values {leakage 15e-10}}
  {kind leakage state {A 1 S0 1 S1 0} end 20.5 values {leakage 16e-10}}
  {kind leakage state {A 1 S0 1 S1 1} end 20.5 values {leakage 17e-10}}
  {kind pin pin A state {A 0 S0 0 S1 0} end 5.0 windows {rise 2.0 fall 2.0} values {rise_charge -4e-15 fall_charge 4e-15 rise_energy 2e-14 fall_energy 2e-14 leakage 1e-9}}
  {kind pin pin S0 state {A 0 S0 0 S1 0} end 5.0 windows {rise 2.0 fall 2.0} values {rise_charge -3e-16 fall_charge 3e-16 rise_energy 5e-16 fall_energy 5e-16 leakage 1e-9}}
  {kind pin pin S1 state {A 0 S0 0 S1 0} end 5.0 windows {rise 2.0 fall 2.0} values {rise_charge -6e-16 fall_charge 6e-16 rise_energy 1e-15 fall_energy 1e-15 leakage 1e-9}}
}
