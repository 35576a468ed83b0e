* fx_slice complex integrator pair

.subckt fx_slice VDD VSS VCM IREFI IREFQ AIP AIN AQP AQN GIP GIN GQP GQN OIP OIN OQP OQN
+ lfwd=38.63u l0=14.39u ca=95f cp=139f

* Branch capacitor sides, cap_cmim 1.5 fF/um2 plus 40 aF/um of edge
.param sidea={(-1.6e-16+sqrt(2.56e-32+6e-15*ca))/3e-15*1e-6}
.param sidep={(-1.6e-16+sqrt(2.56e-32+6e-15*cp))/3e-15*1e-6}
.param kbottom=7.1e-6

* I integrator
xampi VDD VSS GIP GIN OIP OIN VCM IREFI CMI CMI fx_amp

* I forward input with C_p
xrfip AIP GIP VSS rppd w=1u l={lfwd}
xrfin AIN GIN VSS rppd w=1u l={lfwd}
xcpip GIP AIP cap_cmim w={sidep} l={sidep}
xcpin GIN AIN cap_cmim w={sidep} l={sidep}
xcpipb AIP VSS cparasitic c={kbottom*sidep*sidep}
xcpinb AIN VSS cparasitic c={kbottom*sidep*sidep}

* Q into I, crossed, R0 with C_a
xr0ip OQN GIP VSS rppd w=1u l={l0}
xr0in OQP GIN VSS rppd w=1u l={l0}
xcaip GIP OQN cap_cmim w={sidea} l={sidea}
xcain GIN OQP cap_cmim w={sidea} l={sidea}
xcaipb OQN VSS cparasitic c={kbottom*sidea*sidea}
xcainb OQP VSS cparasitic c={kbottom*sidea*sidea}

* Q integrator
xampq VDD VSS GQP GQN OQP OQN VCM IREFQ CMQ CMQ fx_amp

* Q forward input with C_p
xrfqp AQP GQP VSS rppd w=1u l={lfwd}
xrfqn AQN GQN VSS rppd w=1u l={lfwd}
xcpqp GQP AQP cap_cmim w={sidep} l={sidep}
xcpqn GQN AQN cap_cmim w={sidep} l={sidep}
xcpqpb AQP VSS cparasitic c={kbottom*sidep*sidep}
xcpqnb AQN VSS cparasitic c={kbottom*sidep*sidep}

* I into Q, straight, R0 with C_a
xr0qp OIP GQP VSS rppd w=1u l={l0}
xr0qn OIN GQN VSS rppd w=1u l={l0}
xcaqp GQP OIP cap_cmim w={sidea} l={sidea}
xcaqn GQN OIN cap_cmim w={sidea} l={sidea}
xcaqpb OIP VSS cparasitic c={kbottom*sidea*sidea}
xcaqnb OIN VSS cparasitic c={kbottom*sidea*sidea}

.ends fx_slice
