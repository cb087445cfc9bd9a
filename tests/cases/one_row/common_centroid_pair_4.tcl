drc off
snap internal
cellname rename (UNNAMED) common_centroid_pair_4
load common_centroid_pair_4 -quiet
box values 0 0 0 0
box -0.145um 0.000um 14.185um 2.600um
paint pdiff
box 0.140um -0.880um 0.640um 2.730um
paint poly
box 0.920um -0.130um 1.420um 2.940um
paint poly
box 1.700um -0.130um 2.200um 2.940um
paint poly
box 2.480um -0.340um 2.980um 2.730um
paint poly
box 3.260um -0.340um 3.760um 2.730um
paint poly
box 4.040um -0.340um 4.540um 2.730um
paint poly
box 4.820um -0.340um 5.320um 2.730um
paint poly
box 5.600um -0.130um 6.100um 2.940um
paint poly
box 6.380um -0.130um 6.880um 2.940um
paint poly
box 7.160um -0.130um 7.660um 2.940um
paint poly
box 7.940um -0.130um 8.440um 2.940um
paint poly
box 8.720um -0.340um 9.220um 2.730um
paint poly
box 9.500um -0.340um 10.000um 2.730um
paint poly
box 10.280um -0.340um 10.780um 2.730um
paint poly
box 11.060um -0.340um 11.560um 2.730um
paint poly
box 11.840um -0.130um 12.340um 2.940um
paint poly
box 12.620um -0.130um 13.120um 2.940um
paint poly
box 13.400um -0.880um 13.900um 2.730um
paint poly
box 0.920um 2.940um 13.120um 3.270um
paint poly
box 1.085um 3.020um 1.255um 3.190um
paint pc
box 1.865um 3.020um 2.035um 3.190um
paint pc
box 5.765um 3.020um 5.935um 3.190um
paint pc
box 6.545um 3.020um 6.715um 3.190um
paint pc
box 7.325um 3.020um 7.495um 3.190um
paint pc
box 8.105um 3.020um 8.275um 3.190um
paint pc
box 12.005um 3.020um 12.175um 3.190um
paint pc
box 12.785um 3.020um 12.955um 3.190um
paint pc
box 1.005um 3.020um 14.625um 3.190um
paint locali
box 14.455um 3.020um 14.625um 3.190um
paint mcon
box 14.340um 2.905um 14.740um 3.305um
paint metal1
box 2.480um -0.670um 11.560um -0.340um
paint poly
box 2.645um -0.590um 2.815um -0.420um
paint pc
box 3.425um -0.590um 3.595um -0.420um
paint pc
box 4.205um -0.590um 4.375um -0.420um
paint pc
box 4.985um -0.590um 5.155um -0.420um
paint pc
box 8.885um -0.590um 9.055um -0.420um
paint pc
box 9.665um -0.590um 9.835um -0.420um
paint pc
box 10.445um -0.590um 10.615um -0.420um
paint pc
box 11.225um -0.590um 11.395um -0.420um
paint pc
box 1.005um -0.590um 14.625um -0.420um
paint locali
box 14.455um -0.590um 14.625um -0.420um
paint mcon
box 14.340um -0.705um 14.740um -0.305um
paint metal1
box -0.145um -1.920um 14.740um -1.510um
paint nsd
box -0.025um -1.800um 14.620um -1.630um
paint nsc
box -0.105um -1.800um 14.700um -1.630um
paint locali
box -0.025um -1.800um 14.620um -1.630um
paint mcon
box -0.085um -1.830um 14.680um -1.600um
paint metal1
box 0.140um -1.210um 0.640um -0.880um
paint poly
box 0.305um -1.130um 0.475um -0.960um
paint pc
box 0.305um -1.800um 0.475um -0.880um
paint locali
box 13.400um -1.210um 13.900um -0.880um
paint poly
box 13.565um -1.130um 13.735um -0.960um
paint pc
box 13.565um -1.800um 13.735um -0.880um
paint locali
box 0.140um 0.000um 0.640um 2.600um
paint pfetlvt
box 0.920um 0.000um 1.420um 2.600um
paint pfetlvt
box 1.700um 0.000um 2.200um 2.600um
paint pfetlvt
box 2.480um 0.000um 2.980um 2.600um
paint pfetlvt
box 3.260um 0.000um 3.760um 2.600um
paint pfetlvt
box 4.040um 0.000um 4.540um 2.600um
paint pfetlvt
box 4.820um 0.000um 5.320um 2.600um
paint pfetlvt
box 5.600um 0.000um 6.100um 2.600um
paint pfetlvt
box 6.380um 0.000um 6.880um 2.600um
paint pfetlvt
box 7.160um 0.000um 7.660um 2.600um
paint pfetlvt
box 7.940um 0.000um 8.440um 2.600um
paint pfetlvt
box 8.720um 0.000um 9.220um 2.600um
paint pfetlvt
box 9.500um 0.000um 10.000um 2.600um
paint pfetlvt
box 10.280um 0.000um 10.780um 2.600um
paint pfetlvt
box 11.060um 0.000um 11.560um 2.600um
paint pfetlvt
box 11.840um 0.000um 12.340um 2.600um
paint pfetlvt
box 12.620um 0.000um 13.120um 2.600um
paint pfetlvt
box 13.400um 0.000um 13.900um 2.600um
paint pfetlvt
box -0.085um 0.060um 0.085um 2.540um
paint pdc
box -0.085um -0.020um 0.085um 2.620um
paint locali
box -0.085um 0.060um 0.085um 2.540um
paint mcon
box -0.115um 0.000um 0.115um 3.480um
paint metal1
box -0.130um 3.450um 0.130um 3.770um
paint metal1
box -0.130um 3.480um 0.130um 3.740um
paint via1
box 0.695um 0.060um 0.865um 2.540um
paint pdc
box 0.695um -0.020um 0.865um 2.620um
paint locali
box 0.695um 0.060um 0.865um 2.540um
paint mcon
box 0.665um 0.000um 0.895um 3.480um
paint metal1
box 0.650um 3.450um 0.910um 3.770um
paint metal1
box 0.650um 3.480um 0.910um 3.740um
paint via1
box 1.475um 0.060um 1.645um 2.540um
paint pdc
box 1.475um -0.020um 1.645um 2.620um
paint locali
box 1.475um 0.060um 1.645um 2.540um
paint mcon
box 1.445um 0.000um 1.675um 3.900um
paint metal1
box 1.430um 3.870um 1.690um 4.190um
paint metal1
box 1.430um 3.900um 1.690um 4.160um
paint via1
box 2.255um 0.060um 2.425um 2.540um
paint pdc
box 2.255um -0.020um 2.425um 2.620um
paint locali
box 2.255um 0.060um 2.425um 2.540um
paint mcon
box 2.225um 0.000um 2.455um 3.480um
paint metal1
box 2.210um 3.450um 2.470um 3.770um
paint metal1
box 2.210um 3.480um 2.470um 3.740um
paint via1
box 3.035um 0.060um 3.205um 2.540um
paint pdc
box 3.035um -0.020um 3.205um 2.620um
paint locali
box 3.035um 0.060um 3.205um 2.540um
paint mcon
box 3.005um 0.000um 3.235um 4.320um
paint metal1
box 2.990um 4.290um 3.250um 4.610um
paint metal1
box 2.990um 4.320um 3.250um 4.580um
paint via1
box 3.815um 0.060um 3.985um 2.540um
paint pdc
box 3.815um -0.020um 3.985um 2.620um
paint locali
box 3.815um 0.060um 3.985um 2.540um
paint mcon
box 3.785um 0.000um 4.015um 3.480um
paint metal1
box 3.770um 3.450um 4.030um 3.770um
paint metal1
box 3.770um 3.480um 4.030um 3.740um
paint via1
box 4.595um 0.060um 4.765um 2.540um
paint pdc
box 4.595um -0.020um 4.765um 2.620um
paint locali
box 4.595um 0.060um 4.765um 2.540um
paint mcon
box 4.565um 0.000um 4.795um 4.320um
paint metal1
box 4.550um 4.290um 4.810um 4.610um
paint metal1
box 4.550um 4.320um 4.810um 4.580um
paint via1
box 5.375um 0.060um 5.545um 2.540um
paint pdc
box 5.375um -0.020um 5.545um 2.620um
paint locali
box 5.375um 0.060um 5.545um 2.540um
paint mcon
box 5.345um 0.000um 5.575um 3.480um
paint metal1
box 5.330um 3.450um 5.590um 3.770um
paint metal1
box 5.330um 3.480um 5.590um 3.740um
paint via1
box 6.155um 0.060um 6.325um 2.540um
paint pdc
box 6.155um -0.020um 6.325um 2.620um
paint locali
box 6.155um 0.060um 6.325um 2.540um
paint mcon
box 6.125um 0.000um 6.355um 3.900um
paint metal1
box 6.110um 3.870um 6.370um 4.190um
paint metal1
box 6.110um 3.900um 6.370um 4.160um
paint via1
box 6.935um 0.060um 7.105um 2.540um
paint pdc
box 6.935um -0.020um 7.105um 2.620um
paint locali
box 6.935um 0.060um 7.105um 2.540um
paint mcon
box 6.905um 0.000um 7.135um 3.480um
paint metal1
box 6.890um 3.450um 7.150um 3.770um
paint metal1
box 6.890um 3.480um 7.150um 3.740um
paint via1
box 7.715um 0.060um 7.885um 2.540um
paint pdc
box 7.715um -0.020um 7.885um 2.620um
paint locali
box 7.715um 0.060um 7.885um 2.540um
paint mcon
box 7.685um 0.000um 7.915um 3.900um
paint metal1
box 7.670um 3.870um 7.930um 4.190um
paint metal1
box 7.670um 3.900um 7.930um 4.160um
paint via1
box 8.495um 0.060um 8.665um 2.540um
paint pdc
box 8.495um -0.020um 8.665um 2.620um
paint locali
box 8.495um 0.060um 8.665um 2.540um
paint mcon
box 8.465um 0.000um 8.695um 3.480um
paint metal1
box 8.450um 3.450um 8.710um 3.770um
paint metal1
box 8.450um 3.480um 8.710um 3.740um
paint via1
box 9.275um 0.060um 9.445um 2.540um
paint pdc
box 9.275um -0.020um 9.445um 2.620um
paint locali
box 9.275um 0.060um 9.445um 2.540um
paint mcon
box 9.245um 0.000um 9.475um 4.320um
paint metal1
box 9.230um 4.290um 9.490um 4.610um
paint metal1
box 9.230um 4.320um 9.490um 4.580um
paint via1
box 10.055um 0.060um 10.225um 2.540um
paint pdc
box 10.055um -0.020um 10.225um 2.620um
paint locali
box 10.055um 0.060um 10.225um 2.540um
paint mcon
box 10.025um 0.000um 10.255um 3.480um
paint metal1
box 10.010um 3.450um 10.270um 3.770um
paint metal1
box 10.010um 3.480um 10.270um 3.740um
paint via1
box 10.835um 0.060um 11.005um 2.540um
paint pdc
box 10.835um -0.020um 11.005um 2.620um
paint locali
box 10.835um 0.060um 11.005um 2.540um
paint mcon
box 10.805um 0.000um 11.035um 4.320um
paint metal1
box 10.790um 4.290um 11.050um 4.610um
paint metal1
box 10.790um 4.320um 11.050um 4.580um
paint via1
box 11.615um 0.060um 11.785um 2.540um
paint pdc
box 11.615um -0.020um 11.785um 2.620um
paint locali
box 11.615um 0.060um 11.785um 2.540um
paint mcon
box 11.585um 0.000um 11.815um 3.480um
paint metal1
box 11.570um 3.450um 11.830um 3.770um
paint metal1
box 11.570um 3.480um 11.830um 3.740um
paint via1
box 12.395um 0.060um 12.565um 2.540um
paint pdc
box 12.395um -0.020um 12.565um 2.620um
paint locali
box 12.395um 0.060um 12.565um 2.540um
paint mcon
box 12.365um 0.000um 12.595um 3.900um
paint metal1
box 12.350um 3.870um 12.610um 4.190um
paint metal1
box 12.350um 3.900um 12.610um 4.160um
paint via1
box 13.175um 0.060um 13.345um 2.540um
paint pdc
box 13.175um -0.020um 13.345um 2.620um
paint locali
box 13.175um 0.060um 13.345um 2.540um
paint mcon
box 13.145um 0.000um 13.375um 3.480um
paint metal1
box 13.130um 3.450um 13.390um 3.770um
paint metal1
box 13.130um 3.480um 13.390um 3.740um
paint via1
box 13.955um 0.060um 14.125um 2.540um
paint pdc
box 13.955um -0.020um 14.125um 2.620um
paint locali
box 13.955um 0.060um 14.125um 2.540um
paint mcon
box 13.925um 0.000um 14.155um 3.480um
paint metal1
box 13.910um 3.450um 14.170um 3.770um
paint metal1
box 13.910um 3.480um 14.170um 3.740um
paint via1
box -0.160um 3.470um 14.200um 3.750um
paint metal2
box 1.400um 3.890um 12.640um 4.170um
paint metal2
box 1.400um 4.310um 12.640um 4.590um
paint metal2
box -0.325um -2.100um 14.920um 2.780um
paint nwell
box 14.340um 2.905um 14.740um 3.305um
label GA c metal1
port make 1
box 14.340um -0.705um 14.740um -0.305um
label GB c metal1
port make 2
box -0.085um -1.830um 14.680um -1.600um
label VDD c metal1
port make 3
box -0.160um 3.470um 14.200um 3.750um
label S c metal2
port make 4
box 1.400um 3.890um 12.640um 4.170um
label DA c metal2
port make 5
box 1.400um 4.310um 12.640um 4.590um
label DB c metal2
port make 6
select top cell
box values 0 0 0 0
gds write build/gds/common_centroid_pair_4.gds
puts "ROMBIC_SCRIPT_DONE"
quit -noprompt
