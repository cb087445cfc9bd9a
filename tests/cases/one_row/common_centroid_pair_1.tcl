drc off
snap internal
cellname rename (UNNAMED) common_centroid_pair_1
load common_centroid_pair_1 -quiet
box values 0 0 0 0
box -0.145um 0.000um 23.185um 5.000um
paint ndiff
box 0.140um -0.880um 1.140um 5.130um
paint poly
box 1.420um -0.130um 2.420um 5.340um
paint poly
box 2.700um -0.340um 3.700um 5.130um
paint poly
box 3.980um -0.340um 4.980um 5.130um
paint poly
box 5.260um -0.130um 6.260um 5.340um
paint poly
box 6.540um -0.130um 7.540um 5.340um
paint poly
box 7.820um -0.340um 8.820um 5.130um
paint poly
box 9.100um -0.340um 10.100um 5.130um
paint poly
box 10.380um -0.130um 11.380um 5.340um
paint poly
box 11.660um -0.130um 12.660um 5.340um
paint poly
box 12.940um -0.340um 13.940um 5.130um
paint poly
box 14.220um -0.340um 15.220um 5.130um
paint poly
box 15.500um -0.130um 16.500um 5.340um
paint poly
box 16.780um -0.130um 17.780um 5.340um
paint poly
box 18.060um -0.340um 19.060um 5.130um
paint poly
box 19.340um -0.340um 20.340um 5.130um
paint poly
box 20.620um -0.130um 21.620um 5.340um
paint poly
box 21.900um -0.880um 22.900um 5.130um
paint poly
box 1.420um 5.340um 21.620um 5.670um
paint poly
box 1.835um 5.420um 2.005um 5.590um
paint pc
box 5.675um 5.420um 5.845um 5.590um
paint pc
box 6.955um 5.420um 7.125um 5.590um
paint pc
box 10.795um 5.420um 10.965um 5.590um
paint pc
box 12.075um 5.420um 12.245um 5.590um
paint pc
box 15.915um 5.420um 16.085um 5.590um
paint pc
box 17.195um 5.420um 17.365um 5.590um
paint pc
box 21.035um 5.420um 21.205um 5.590um
paint pc
box 1.755um 5.420um 23.625um 5.590um
paint locali
box 23.455um 5.420um 23.625um 5.590um
paint mcon
box 23.340um 5.305um 23.740um 5.705um
paint metal1
box 2.700um -0.670um 20.340um -0.340um
paint poly
box 3.115um -0.590um 3.285um -0.420um
paint pc
box 4.395um -0.590um 4.565um -0.420um
paint pc
box 8.235um -0.590um 8.405um -0.420um
paint pc
box 9.515um -0.590um 9.685um -0.420um
paint pc
box 13.355um -0.590um 13.525um -0.420um
paint pc
box 14.635um -0.590um 14.805um -0.420um
paint pc
box 18.475um -0.590um 18.645um -0.420um
paint pc
box 19.755um -0.590um 19.925um -0.420um
paint pc
box 3.035um -0.590um 20.005um -0.420um
paint locali
box 3.115um -0.590um 3.285um -0.420um
paint mcon
box 4.395um -0.590um 4.565um -0.420um
paint mcon
box 8.235um -0.590um 8.405um -0.420um
paint mcon
box 9.515um -0.590um 9.685um -0.420um
paint mcon
box 13.355um -0.590um 13.525um -0.420um
paint mcon
box 14.635um -0.590um 14.805um -0.420um
paint mcon
box 18.475um -0.590um 18.645um -0.420um
paint mcon
box 19.755um -0.590um 19.925um -0.420um
paint mcon
box 3.055um -0.620um 19.985um -0.390um
paint metal1
box -0.145um -1.920um 23.740um -1.510um
paint psd
box -0.025um -1.800um 23.620um -1.630um
paint psc
box -0.105um -1.800um 23.700um -1.630um
paint locali
box -0.025um -1.800um 23.620um -1.630um
paint mcon
box -0.085um -1.830um 23.680um -1.600um
paint metal1
box 0.140um -1.210um 1.140um -0.880um
paint poly
box 0.555um -1.130um 0.725um -0.960um
paint pc
box 0.555um -1.800um 0.725um -0.880um
paint locali
box 21.900um -1.210um 22.900um -0.880um
paint poly
box 22.315um -1.130um 22.485um -0.960um
paint pc
box 22.315um -1.800um 22.485um -0.880um
paint locali
box 0.140um 0.000um 1.140um 5.000um
paint nfet
box 1.420um 0.000um 2.420um 5.000um
paint nfet
box 2.700um 0.000um 3.700um 5.000um
paint nfet
box 3.980um 0.000um 4.980um 5.000um
paint nfet
box 5.260um 0.000um 6.260um 5.000um
paint nfet
box 6.540um 0.000um 7.540um 5.000um
paint nfet
box 7.820um 0.000um 8.820um 5.000um
paint nfet
box 9.100um 0.000um 10.100um 5.000um
paint nfet
box 10.380um 0.000um 11.380um 5.000um
paint nfet
box 11.660um 0.000um 12.660um 5.000um
paint nfet
box 12.940um 0.000um 13.940um 5.000um
paint nfet
box 14.220um 0.000um 15.220um 5.000um
paint nfet
box 15.500um 0.000um 16.500um 5.000um
paint nfet
box 16.780um 0.000um 17.780um 5.000um
paint nfet
box 18.060um 0.000um 19.060um 5.000um
paint nfet
box 19.340um 0.000um 20.340um 5.000um
paint nfet
box 20.620um 0.000um 21.620um 5.000um
paint nfet
box 21.900um 0.000um 22.900um 5.000um
paint nfet
box -0.085um 0.060um 0.085um 4.940um
paint ndc
box -0.085um -0.020um 0.085um 5.020um
paint locali
box -0.085um 0.060um 0.085um 4.940um
paint mcon
box -0.115um 0.000um 0.115um 6.300um
paint metal1
box -0.130um 6.270um 0.130um 6.590um
paint metal1
box -0.130um 6.300um 0.130um 6.560um
paint via1
box 1.195um 0.060um 1.365um 4.940um
paint ndc
box 1.195um -0.020um 1.365um 5.020um
paint locali
box 1.195um 0.060um 1.365um 4.940um
paint mcon
box 1.165um 0.000um 1.395um 6.300um
paint metal1
box 1.150um 6.270um 1.410um 6.590um
paint metal1
box 1.150um 6.300um 1.410um 6.560um
paint via1
box 2.475um 0.060um 2.645um 4.940um
paint ndc
box 2.475um -0.020um 2.645um 5.020um
paint locali
box 2.475um 0.060um 2.645um 4.940um
paint mcon
box 2.445um 0.000um 2.675um 5.880um
paint metal1
box 2.430um 5.850um 2.690um 6.170um
paint metal1
box 2.430um 5.880um 2.690um 6.140um
paint via1
box 3.755um 0.060um 3.925um 4.940um
paint ndc
box 3.755um -0.020um 3.925um 5.020um
paint locali
box 3.755um 0.060um 3.925um 4.940um
paint mcon
box 3.725um 0.000um 3.955um 6.720um
paint metal1
box 3.710um 6.690um 3.970um 7.010um
paint metal1
box 3.710um 6.720um 3.970um 6.980um
paint via1
box 5.035um 0.060um 5.205um 4.940um
paint ndc
box 5.035um -0.020um 5.205um 5.020um
paint locali
box 5.035um 0.060um 5.205um 4.940um
paint mcon
box 5.005um 0.000um 5.235um 5.880um
paint metal1
box 4.990um 5.850um 5.250um 6.170um
paint metal1
box 4.990um 5.880um 5.250um 6.140um
paint via1
box 6.315um 0.060um 6.485um 4.940um
paint ndc
box 6.315um -0.020um 6.485um 5.020um
paint locali
box 6.315um 0.060um 6.485um 4.940um
paint mcon
box 6.285um 0.000um 6.515um 6.300um
paint metal1
box 6.270um 6.270um 6.530um 6.590um
paint metal1
box 6.270um 6.300um 6.530um 6.560um
paint via1
box 7.595um 0.060um 7.765um 4.940um
paint ndc
box 7.595um -0.020um 7.765um 5.020um
paint locali
box 7.595um 0.060um 7.765um 4.940um
paint mcon
box 7.565um 0.000um 7.795um 5.880um
paint metal1
box 7.550um 5.850um 7.810um 6.170um
paint metal1
box 7.550um 5.880um 7.810um 6.140um
paint via1
box 8.875um 0.060um 9.045um 4.940um
paint ndc
box 8.875um -0.020um 9.045um 5.020um
paint locali
box 8.875um 0.060um 9.045um 4.940um
paint mcon
box 8.845um 0.000um 9.075um 6.720um
paint metal1
box 8.830um 6.690um 9.090um 7.010um
paint metal1
box 8.830um 6.720um 9.090um 6.980um
paint via1
box 10.155um 0.060um 10.325um 4.940um
paint ndc
box 10.155um -0.020um 10.325um 5.020um
paint locali
box 10.155um 0.060um 10.325um 4.940um
paint mcon
box 10.125um 0.000um 10.355um 5.880um
paint metal1
box 10.110um 5.850um 10.370um 6.170um
paint metal1
box 10.110um 5.880um 10.370um 6.140um
paint via1
box 11.435um 0.060um 11.605um 4.940um
paint ndc
box 11.435um -0.020um 11.605um 5.020um
paint locali
box 11.435um 0.060um 11.605um 4.940um
paint mcon
box 11.405um 0.000um 11.635um 6.300um
paint metal1
box 11.390um 6.270um 11.650um 6.590um
paint metal1
box 11.390um 6.300um 11.650um 6.560um
paint via1
box 12.715um 0.060um 12.885um 4.940um
paint ndc
box 12.715um -0.020um 12.885um 5.020um
paint locali
box 12.715um 0.060um 12.885um 4.940um
paint mcon
box 12.685um 0.000um 12.915um 5.880um
paint metal1
box 12.670um 5.850um 12.930um 6.170um
paint metal1
box 12.670um 5.880um 12.930um 6.140um
paint via1
box 13.995um 0.060um 14.165um 4.940um
paint ndc
box 13.995um -0.020um 14.165um 5.020um
paint locali
box 13.995um 0.060um 14.165um 4.940um
paint mcon
box 13.965um 0.000um 14.195um 6.720um
paint metal1
box 13.950um 6.690um 14.210um 7.010um
paint metal1
box 13.950um 6.720um 14.210um 6.980um
paint via1
box 15.275um 0.060um 15.445um 4.940um
paint ndc
box 15.275um -0.020um 15.445um 5.020um
paint locali
box 15.275um 0.060um 15.445um 4.940um
paint mcon
box 15.245um 0.000um 15.475um 5.880um
paint metal1
box 15.230um 5.850um 15.490um 6.170um
paint metal1
box 15.230um 5.880um 15.490um 6.140um
paint via1
box 16.555um 0.060um 16.725um 4.940um
paint ndc
box 16.555um -0.020um 16.725um 5.020um
paint locali
box 16.555um 0.060um 16.725um 4.940um
paint mcon
box 16.525um 0.000um 16.755um 6.300um
paint metal1
box 16.510um 6.270um 16.770um 6.590um
paint metal1
box 16.510um 6.300um 16.770um 6.560um
paint via1
box 17.835um 0.060um 18.005um 4.940um
paint ndc
box 17.835um -0.020um 18.005um 5.020um
paint locali
box 17.835um 0.060um 18.005um 4.940um
paint mcon
box 17.805um 0.000um 18.035um 5.880um
paint metal1
box 17.790um 5.850um 18.050um 6.170um
paint metal1
box 17.790um 5.880um 18.050um 6.140um
paint via1
box 19.115um 0.060um 19.285um 4.940um
paint ndc
box 19.115um -0.020um 19.285um 5.020um
paint locali
box 19.115um 0.060um 19.285um 4.940um
paint mcon
box 19.085um 0.000um 19.315um 6.720um
paint metal1
box 19.070um 6.690um 19.330um 7.010um
paint metal1
box 19.070um 6.720um 19.330um 6.980um
paint via1
box 20.395um 0.060um 20.565um 4.940um
paint ndc
box 20.395um -0.020um 20.565um 5.020um
paint locali
box 20.395um 0.060um 20.565um 4.940um
paint mcon
box 20.365um 0.000um 20.595um 5.880um
paint metal1
box 20.350um 5.850um 20.610um 6.170um
paint metal1
box 20.350um 5.880um 20.610um 6.140um
paint via1
box 21.675um 0.060um 21.845um 4.940um
paint ndc
box 21.675um -0.020um 21.845um 5.020um
paint locali
box 21.675um 0.060um 21.845um 4.940um
paint mcon
box 21.645um 0.000um 21.875um 6.300um
paint metal1
box 21.630um 6.270um 21.890um 6.590um
paint metal1
box 21.630um 6.300um 21.890um 6.560um
paint via1
box 22.955um 0.060um 23.125um 4.940um
paint ndc
box 22.955um -0.020um 23.125um 5.020um
paint locali
box 22.955um 0.060um 23.125um 4.940um
paint mcon
box 22.925um 0.000um 23.155um 6.300um
paint metal1
box 22.910um 6.270um 23.170um 6.590um
paint metal1
box 22.910um 6.300um 23.170um 6.560um
paint via1
box -0.160um 6.290um 23.200um 6.570um
paint metal2
box 2.400um 5.870um 20.640um 6.150um
paint metal2
box 3.680um 6.710um 19.360um 6.990um
paint metal2
box 23.340um 5.305um 23.740um 5.705um
label GA c metal1
port make 1
box 3.055um -0.620um 19.985um -0.390um
label GB c metal1
port make 2
box -0.085um -1.830um 23.680um -1.600um
label VSS c metal1
port make 3
box -0.160um 6.290um 23.200um 6.570um
label DA c metal2
port make 4
box 2.400um 5.870um 20.640um 6.150um
label S c metal2
port make 5
box 3.680um 6.710um 19.360um 6.990um
label DB c metal2
port make 6
select top cell
box values 0 0 0 0
gds write build/gds/common_centroid_pair_1.gds
puts "ROMBIC_SCRIPT_DONE"
quit -noprompt
