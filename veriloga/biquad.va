// Gm-C bandpass biquad as two integrators in its own Gm and C, written from the characterisation table
`include "constants.vams"
`include "disciplines.vams"

module biquad(vdd, vss, inp, inn, bpp, bpn, lpp, lpn, vcp, vcn, vcm);
  inout vdd, vss, inp, inn, bpp, bpn, lpp, lpn, vcp, vcn, vcm;
  electrical vdd, vss, inp, inn, bpp, bpn, lpp, lpn, vcp, vcn, vcm;

  parameter integer corner = 0 from [0:4]; // tt ss_hot ff_cold sf fs
  parameter real c1 = 3.380000000e-13; // node A, floating
  parameter real c2 = 4.647500000e-13; // node B, floating
  parameter real limit = 1.9; // input stage tanh limit (V)
  parameter real gcm = 0.001; // common-mode conductance to vcm

  real vc, u, gm, q, gain_db, idd, gmq, gm1, vin, va, vb, cma, cmb;

  analog begin
    vc = min(max(V(vcp, vcn), -1.2000), 1.1000);

    // CHARACTERISED LAW
    if (corner == 0) begin // tt
      if (vc < -0.9909) begin
        u = vc - (-1.2000);
        gm = 8.788466730e-09 * exp(u * (1.389118e+00 + u * (-6.878109e-01 + u * 3.136411e-01)));
        q = 2.805100000e+00 + u * (2.939054e-02 + u * (-6.137342e-03 + u * 2.436774e-02));
        gain_db = 2.470000000e-02 + u * (8.521019e-02 + u * (2.004275e-02 + u * 3.021348e-02));
        idd = 4.117000000e-06 + u * (-9.194882e-09 + u * (2.593554e-08 + u * -2.311471e-08));
      end
      else if (vc < -0.7818) begin
        u = vc - (-0.9909);
        gm = 1.143523432e-08 * exp(u * (1.142616e+00 + u * (-4.910639e-01 + u * 3.136411e-01)));
        q = 2.811200000e+00 + u * (3.002018e-02 + u * (9.148543e-03 + u * 2.436774e-02));
        gain_db = 4.367000000e-02 + u * (9.755512e-02 + u * (3.899566e-02 + u * 3.021348e-02));
        idd = 4.116000000e-06 + u * (-1.380560e-09 + u * (1.143568e-08 + u * -2.311471e-08));
      end
      else if (vc < -0.5727) begin
        u = vc - (-0.7818);
        gm = 1.425370662e-08 * exp(u * (9.783925e-01 + u * (-2.943169e-01 + u * 1.554359e-01)));
        q = 2.818100000e+00 + u * (3.704238e-02 + u * (2.443443e-02 + u * -3.433471e-02));
        gain_db = 6.605000000e-02 + u * (1.178262e-01 + u * (5.794858e-02 + u * -2.199900e-02));
        idd = 4.116000000e-06 + u * (3.699200e-10 + u * (-3.064181e-09 + u * 6.193570e-09));
      end
      else if (vc < -0.3636) begin
        u = vc - (-0.5727);
        gm = 1.729040202e-08 * exp(u * (8.756974e-01 + u * (-1.968119e-01 + u * 1.036199e-01)));
        q = 2.826600000e+00 + u * (4.275722e-02 + u * (2.896261e-03 + u * 4.734312e-02));
        gain_db = 9.302000000e-02 + u * (1.391747e-01 + u * (4.414861e-02 + u * 3.809412e-02));
        idd = 4.116000000e-06 + u * (-9.911965e-11 + u * (8.210457e-10 + u * -1.659569e-09));
      end
      else if (vc < -0.1545) begin
        u = vc - (-0.3636);
        gm = 2.060640705e-08 * exp(u * (8.069823e-01 + u * (-1.318112e-01 + u * 8.041415e-02)));
        q = 2.836100000e+00 + u * (5.017836e-02 + u * (3.259460e-02 + u * -4.565776e-02));
        gain_db = 1.244000000e-01 + u * (1.626344e-01 + u * (6.804505e-02 + u * -1.990370e-02));
        idd = 4.116000000e-06 + u * (2.655864e-11 + u * (-2.200018e-10 + u * 4.447044e-10));
      end
      else if (vc < 0.0545) begin
        u = vc - (-0.1545);
        gm = 2.427177325e-08 * exp(u * (7.624067e-01 + u * (-8.136738e-02 + u * 5.973267e-02)));
        q = 2.847600000e+00 + u * (5.782057e-02 + u * (3.953486e-03 + u * 4.850401e-02));
        gain_db = 1.612000000e-01 + u * (1.884801e-01 + u * (5.555946e-02 + u * 4.170857e-02));
        idd = 4.116000000e-06 + u * (-7.114912e-12 + u * (5.896134e-11 + u * -1.192282e-10));
      end
      else if (vc < 0.2636) begin
        u = vc - (0.0545);
        gm = 2.837896467e-08 * exp(u * (7.362227e-01 + u * (-4.391500e-02 + u * 6.203876e-02)));
        q = 2.860300000e+00 + u * (6.582924e-02 + u * (3.436550e-02 + u * -1.831561e-02));
        gain_db = 2.034000000e-01 + u * (2.171695e-01 + u * (8.171073e-02 + u * -9.053947e-03));
        idd = 4.116000000e-06 + u * (1.906905e-12 + u * (-1.579475e-11 + u * 3.192329e-11));
      end
      else if (vc < 0.4727) begin
        u = vc - (0.2636);
        gm = 3.305720184e-08 * exp(u * (7.259950e-01 + u * (-4.998084e-03 + u * 4.626908e-02)));
        q = 2.875400000e+00 + u * (7.779846e-02 + u * (2.287612e-02 + u * -7.423147e-03));
        gain_db = 2.523000000e-01 + u * (2.501534e-01 + u * (7.603119e-02 + u * 7.506746e-03));
        idd = 4.116000000e-06 + u * (-5.111292e-13 + u * (4.230735e-12 + u * -8.542853e-12));
      end
      else if (vc < 0.6818) begin
        u = vc - (0.4727);
        gm = 3.848426576e-08 * exp(u * (7.299738e-01 + u * (2.402651e-02 + u * 6.435540e-02)));
        q = 2.892600000e+00 + u * (8.639157e-02 + u * (1.821958e-02 + u * 1.519420e-02));
        gain_db = 3.080000000e-01 + u * (2.829343e-01 + u * (8.074018e-02 + u * 9.029614e-04));
        idd = 4.116000000e-06 + u * (1.376117e-13 + u * (-1.128196e-12 + u * 2.248119e-12));
      end
      else if (vc < 0.8909) begin
        u = vc - (0.6818);
        gm = 4.490395469e-08 * exp(u * (7.484631e-01 + u * (6.439665e-02 + u * 8.378719e-02)));
        q = 2.911600000e+00 + u * (9.600399e-02 + u * (2.775090e-02 + u * 1.227436e-02));
        gain_db = 3.707000000e-01 + u * (3.168183e-01 + u * (8.130660e-02 + u * 6.544741e-02));
        idd = 4.116000000e-06 + u * (-3.931763e-14 + u * (2.820490e-13 + u * -4.496238e-13));
      end
      else begin
        u = vc - (0.8909);
        gm = 5.269977151e-08 * exp(u * (7.863840e-01 + u * (1.169564e-01 + u * 8.378719e-02)));
        q = 2.933000000e+00 + u * (1.092194e-01 + u * (3.545060e-02 + u * 1.227436e-02));
        gain_db = 4.411000000e-01 + u * (3.594053e-01 + u * (1.223618e-01 + u * 6.544741e-02));
        idd = 4.116000000e-06 + u * (1.965882e-14 + u * (0.000000e+00 + u * -4.496238e-13));
      end
    end
    else if (corner == 1) begin // ss_hot
      if (vc < -0.9909) begin
        u = vc - (-1.2000);
        gm = 4.374124366e-09 * exp(u * (1.120182e+00 + u * (-4.587121e-01 + u * 1.996684e-01)));
        q = 2.795000000e+00 + u * (5.101080e-02 + u * (1.430515e-02 + u * 8.946714e-04));
        gain_db = 5.480000000e-02 + u * (1.478129e-01 + u * (5.439887e-02 + u * 9.170736e-03));
        idd = 2.087000000e-06 + u * (-2.333247e-10 + u * (1.673779e-09 + u * -2.668227e-09));
      end
      else if (vc < -0.7818) begin
        u = vc - (-0.9909);
        gm = 5.428732405e-09 * exp(u * (9.545387e-01 + u * (-3.334601e-01 + u * 1.996684e-01)));
        q = 2.806300000e+00 + u * (5.711057e-02 + u * (1.486638e-02 + u * 8.946714e-04));
        gain_db = 8.817000000e-02 + u * (1.717655e-01 + u * (6.015167e-02 + u * 9.170736e-03));
        idd = 2.087000000e-06 + u * (1.166624e-10 + u * (0.000000e+00 + u * -2.668227e-09));
      end
      else if (vc < -0.5727) begin
        u = vc - (-0.7818);
        gm = 6.543978725e-09 * exp(u * (8.412759e-01 + u * (-2.082081e-01 + u * 1.053739e-01)));
        q = 2.818900000e+00 + u * (6.344505e-02 + u * (1.542761e-02 + u * 2.834064e-02));
        gain_db = 1.268000000e-01 + u * (1.981238e-01 + u * (6.590447e-02 + u * 2.086812e-02));
        idd = 2.087000000e-06 + u * (-2.333247e-10 + u * (-1.673779e-09 + u * 1.334113e-08));
      end
      else if (vc < -0.3636) begin
        u = vc - (-0.5727);
        gm = 7.739337304e-09 * exp(u * (7.680250e-01 + u * (-1.421071e-01 + u * 6.651022e-02)));
        q = 2.833100000e+00 + u * (7.361427e-02 + u * (3.320569e-02 + u * -2.675324e-02));
        gain_db = 1.713000000e-01 + u * (2.284223e-01 + u * (7.899504e-02 + u * -1.857805e-03));
        idd = 2.087000000e-06 + u * (8.166366e-10 + u * (6.695114e-09 + u * -5.069631e-08));
      end
      else if (vc < -0.1545) begin
        u = vc - (-0.3636);
        gm = 9.036797301e-09 * exp(u * (7.173198e-01 + u * (-1.003852e-01 + u * 6.202145e-02)));
        q = 2.849700000e+00 + u * (8.399171e-02 + u * (1.642339e-02 + u * 2.398232e-02));
        gain_db = 2.225000000e-01 + u * (2.612143e-01 + u * (7.782964e-02 + u * 1.937710e-02));
        idd = 2.087000000e-06 + u * (-3.033222e-09 + u * (-2.510668e-08 + u * 8.006410e-08));
      end
      else if (vc < 0.0545) begin
        u = vc - (-0.1545);
        gm = 1.045911986e-08 * exp(u * (6.834740e-01 + u * (-6.147916e-02 + u * 4.141261e-02)));
        q = 2.868200000e+00 + u * (9.400569e-02 + u * (3.146750e-02 + u * 8.574379e-03));
        gain_db = 2.807000000e-01 + u * (2.963043e-01 + u * (8.998490e-02 + u * 1.552816e-02));
        idd = 2.086000000e-06 + u * (-3.030953e-09 + u * (2.511753e-08 + u * -5.079121e-08));
      end
      else if (vc < 0.2636) begin
        u = vc - (0.0545);
        gm = 1.203733386e-08 * exp(u * (6.632025e-01 + u * (-3.551346e-02 + u * 4.124596e-02)));
        q = 2.889300000e+00 + u * (1.082827e-01 + u * (3.684363e-02 + u * -5.777874e-03));
        gain_db = 3.467000000e-01 + u * (3.359529e-01 + u * (9.972105e-02 + u * 1.008119e-02));
        idd = 2.086000000e-06 + u * (8.123416e-10 + u * (-6.728562e-09 + u * 1.359932e-08));
      end
      else if (vc < 0.4727) begin
        u = vc - (0.2636);
        gm = 1.381165728e-08 * exp(u * (6.537610e-01 + u * (-9.639867e-03 + u * 4.001507e-02)));
        q = 2.913500000e+00 + u * (1.229329e-01 + u * (3.321917e-02 + u * 4.627318e-03));
        gain_db = 4.214000000e-01 + u * (3.789786e-01 + u * (1.060450e-01 + u * 2.077963e-03));
        idd = 2.086000000e-06 + u * (-2.177411e-10 + u * (1.802293e-09 + u * -3.639255e-09));
      end
      else if (vc < 0.6818) begin
        u = vc - (0.4727);
        gm = 1.583398754e-08 * exp(u * (6.549783e-01 + u * (1.546159e-02 + u * 4.391114e-02)));
        q = 2.940700000e+00 + u * (1.374321e-01 + u * (3.612189e-02 + u * 9.144600e-03));
        gain_db = 5.053000000e-01 + u * (4.235991e-01 + u * (1.073485e-01 + u * 3.482957e-03));
        idd = 2.086000000e-06 + u * (5.862259e-11 + u * (-4.806115e-10 + u * 9.576988e-10));
      end
      else if (vc < 0.8909) begin
        u = vc - (0.6818);
        gm = 1.817763844e-08 * exp(u * (6.672041e-01 + u * (4.300704e-02 + u * 6.311598e-02)));
        q = 2.971100000e+00 + u * (1.537377e-01 + u * (4.185830e-02 + u * -1.932972e-02));
        gain_db = 5.986000000e-01 + u * (4.689491e-01 + u * (1.095333e-01 + u * -2.694779e-02));
        idd = 2.086000000e-06 + u * (-1.674931e-11 + u * (1.201529e-10 + u * -1.915398e-10));
      end
      else begin
        u = vc - (0.8909);
        gm = 2.095048883e-08 * exp(u * (6.934685e-01 + u * (8.259969e-02 + u * 6.311598e-02)));
        q = 3.004900000e+00 + u * (1.687074e-01 + u * (2.973276e-02 + u * -1.932972e-02));
        gain_db = 7.012000000e-01 + u * (5.112213e-01 + u * (9.262900e-02 + u * -2.694779e-02));
        idd = 2.086000000e-06 + u * (8.374656e-12 + u * (0.000000e+00 + u * -1.915398e-10));
      end
    end
    else if (corner == 2) begin // ff_cold
      if (vc < -0.9909) begin
        u = vc - (-1.2000);
        gm = 1.638655544e-08 * exp(u * (1.634377e+00 + u * (-8.617346e-01 + u * 3.869108e-01)));
        q = 2.823900000e+00 + u * (1.837995e-02 + u * (8.808428e-03 + u * -3.103811e-03));
        gain_db = 8.906000000e-03 + u * (7.053825e-02 + u * (5.893428e-03 + u * 1.933557e-02));
        idd = 7.884000000e-06 + u * (9.428206e-09 + u * (-2.760932e-08 + u * 2.578294e-08));
      end
      else if (vc < -0.7818) begin
        u = vc - (-0.9909);
        gm = 2.228846566e-08 * exp(u * (1.324750e+00 + u * (-6.190255e-01 + u * 3.869108e-01)));
        q = 2.828100000e+00 + u * (2.165651e-02 + u * (6.861407e-03 + u * -3.103811e-03));
        gain_db = 2.409000000e-02 + u * (7.553910e-02 + u * (1.802263e-02 + u * 1.933557e-02));
        idd = 7.885000000e-06 + u * (1.263898e-09 + u * (-1.143568e-08 + u * 2.578294e-08));
      end
      else if (vc < -0.5727) begin
        u = vc - (-0.7818);
        gm = 2.871863866e-08 * exp(u * (1.116624e+00 + u * (-3.763164e-01 + u * 1.910661e-01)));
        q = 2.832900000e+00 + u * (2.411883e-02 + u * (4.914387e-03 + u * 2.645705e-02));
        gain_db = 4.085000000e-02 + u * (8.561238e-02 + u * (3.015183e-02 + u * 4.157848e-02));
        idd = 7.885000000e-06 + u * (-1.365952e-10 + u * (4.737960e-09 + u * -1.953470e-08));
      end
      else if (vc < -0.3636) begin
        u = vc - (-0.5727);
        gm = 3.574197109e-08 * exp(u * (9.843105e-01 + u * (-2.564606e-01 + u * 1.504292e-01)));
        q = 2.838400000e+00 + u * (2.964436e-02 + u * (2.151090e-02 + u * -4.282407e-03));
        gain_db = 6.045000000e-02 + u * (1.036757e-01 + u * (5.623401e-02 + u * -9.547683e-03));
        idd = 7.885000000e-06 + u * (-7.175169e-10 + u * (-7.516160e-09 + u * 5.235588e-08));
      end
      else if (vc < -0.1545) begin
        u = vc - (-0.3636);
        gm = 4.348026247e-08 * exp(u * (8.967903e-01 + u * (-1.620964e-01 + u * 9.495481e-02)));
        q = 2.845500000e+00 + u * (3.807850e-02 + u * (1.882454e-02 + u * -3.120342e-02));
        gain_db = 8.450000000e-02 + u * (1.259404e-01 + u * (5.024475e-02 + u * 7.550255e-03));
        idd = 7.885000000e-06 + u * (3.006663e-09 + u * (2.532668e-08 + u * -8.050880e-08));
      end
      else if (vc < 0.0545) begin
        u = vc - (-0.1545);
        gm = 5.212302301e-08 * exp(u * (8.414566e-01 + u * (-1.025312e-01 + u * 8.838683e-02)));
        q = 2.854000000e+00 + u * (4.185802e-02 + u * (-7.493650e-04 + u * 7.496802e-02));
        gain_db = 1.131000000e-01 + u * (1.479431e-01 + u * (5.498102e-02 + u * 5.238842e-02));
        idd = 7.886000000e-06 + u * (3.038068e-09 + u * (-2.517649e-08 + u * 5.091044e-08));
      end
      else if (vc < 0.2636) begin
        u = vc - (0.0545);
        gm = 6.191728832e-08 * exp(u * (8.101811e-01 + u * (-4.711265e-02 + u * 6.428291e-02)));
        q = 2.863400000e+00 + u * (5.136882e-02 + u * (4.625559e-02 + u * -5.071333e-02));
        gain_db = 1.469000000e-01 + u * (1.777903e-01 + u * (8.782857e-02 + u * -1.756544e-03));
        idd = 7.886000000e-06 + u * (-8.142485e-10 + u * (6.744356e-09 + u * -1.363125e-08));
      end
      else if (vc < 0.4727) begin
        u = vc - (0.2636);
        gm = 7.323958851e-08 * exp(u * (7.989104e-01 + u * (-6.787982e-03 + u * 7.889355e-02)));
        q = 2.875700000e+00 + u * (6.406091e-02 + u * (1.444311e-02 + u * 1.896314e-02));
        gain_db = 1.879000000e-01 + u * (2.142898e-01 + u * (8.672669e-02 + u * 2.188389e-02));
        idd = 7.886000000e-06 + u * (2.182522e-10 + u * (-1.806524e-09 + u * 3.647798e-09));
      end
      else if (vc < 0.6818) begin
        u = vc - (0.4727);
        gm = 8.659246179e-08 * exp(u * (8.064201e-01 + u * (4.270194e-02 + u * 7.520932e-02)));
        q = 2.889900000e+00 + u * (7.258839e-02 + u * (2.633869e-02 + u * 2.955075e-02));
        gain_db = 2.367000000e-01 + u * (2.534294e-01 + u * (1.004545e-01 + u * 6.735297e-02));
        idd = 7.886000000e-06 + u * (-5.876020e-11 + u * (4.817397e-10 + u * -9.599469e-10));
      end
      else if (vc < 0.8909) begin
        u = vc - (0.6818);
        gm = 1.027593498e-07 * exp(u * (8.341431e-01 + u * (8.988075e-02 + u * 1.129818e-01)));
        q = 2.906500000e+00 + u * (8.747936e-02 + u * (4.487588e-02 + u * -1.684815e-02));
        gain_db = 2.947000000e-01 + u * (3.042740e-01 + u * (1.427050e-01 + u * -1.784579e-02));
        idd = 7.886000000e-06 + u * (1.678863e-11 + u * (-1.204349e-10 + u * 1.919894e-10));
      end
      else begin
        u = vc - (0.8909);
        gm = 1.229492826e-07 * exp(u * (8.865509e-01 + u * (1.607542e-01 + u * 1.129818e-01)));
        q = 2.926600000e+00 + u * (1.040365e-01 + u * (3.430704e-02 + u * -1.684815e-02));
        gain_db = 3.644000000e-01 + u * (3.616124e-01 + u * (1.315103e-01 + u * -1.784579e-02));
        idd = 7.886000000e-06 + u * (-8.394315e-12 + u * (0.000000e+00 + u * 1.919894e-10));
      end
    end
    else if (corner == 3) begin // sf
      if (vc < -0.9909) begin
        u = vc - (-1.2000);
        gm = 3.945597243e-09 * exp(u * (3.517245e+00 + u * (-3.541281e+00 + u * 2.119090e+00)));
        q = 2.793600000e+00 + u * (3.456403e-02 + u * (-2.723995e-02 + u * 3.977812e-02));
        gain_db = -2.538000000e-03 + u * (1.005964e-01 + u * (-5.833454e-02 + u * 1.054259e-01));
        idd = 4.457000000e-06 + u * (-9.194882e-09 + u * (2.593554e-08 + u * -2.311471e-08));
      end
      else if (vc < -0.7818) begin
        u = vc - (-0.9909);
        gm = 7.189309493e-09 * exp(u * (2.314239e+00 + u * (-2.211976e+00 + u * 2.119090e+00)));
        q = 2.800000000e+00 + u * (2.838991e-02 + u * (-2.287136e-03 + u * 3.977812e-02));
        gain_db = 1.691000000e-02 + u * (9.002941e-02 + u * (7.799133e-03 + u * 1.054259e-01));
        idd = 4.456000000e-06 + u * (-1.380560e-09 + u * (1.143568e-08 + u * -2.311471e-08));
      end
      else if (vc < -0.5727) begin
        u = vc - (-0.7818);
        gm = 1.079585532e-08 * exp(u * (1.667148e+00 + u * (-8.826710e-01 + u * 5.352165e-01)));
        q = 2.806200000e+00 + u * (3.265107e-02 + u * (2.266568e-02 + u * 8.931396e-03));
        gain_db = 3.704000000e-02 + u * (1.071196e-01 + u * (7.393280e-02 + u * -1.230511e-03));
        idd = 4.456000000e-06 + u * (3.699200e-10 + u * (-3.064181e-09 + u * 6.193570e-09));
      end
      else if (vc < -0.3636) begin
        u = vc - (-0.5727);
        gm = 1.479165658e-08 * exp(u * (1.368219e+00 + u * (-5.469297e-01 + u * 3.864608e-01)));
        q = 2.814100000e+00 + u * (4.330137e-02 + u * (2.826834e-02 + u * -9.875705e-03));
        gain_db = 6.266000000e-02 + u * (1.378769e-01 + u * (7.316090e-02 + u * 4.387773e-02));
        idd = 4.456000000e-06 + u * (-9.911965e-11 + u * (8.210457e-10 + u * -1.659569e-09));
      end
      else if (vc < -0.1545) begin
        u = vc - (-0.3636);
        gm = 1.929368165e-08 * exp(u * (1.190184e+00 + u * (-3.045028e-01 + u * 2.202515e-01)));
        q = 2.824300000e+00 + u * (5.382781e-02 + u * (2.207331e-02 + u * 1.963343e-02));
        gain_db = 9.509000000e-02 + u * (1.742281e-01 + u * (1.006854e-01 + u * -2.553821e-03));
        idd = 4.456000000e-06 + u * (2.655864e-11 + u * (-2.200018e-10 + u * 4.447044e-10));
      end
      else if (vc < 0.0545) begin
        u = vc - (-0.1545);
        gm = 2.446748424e-08 * exp(u * (1.091731e+00 + u * (-1.663390e-01 + u * 1.487373e-01)));
        q = 2.836700000e+00 + u * (6.563416e-02 + u * (3.438936e-02 + u * 3.070320e-02));
        gain_db = 1.359000000e-01 + u * (2.159998e-01 + u * (9.908339e-02 + u * 1.454637e-01));
        idd = 4.456000000e-06 + u * (-7.114912e-12 + u * (5.896134e-11 + u * -1.192282e-10));
      end
      else if (vc < 0.2636) begin
        u = vc - (0.0545);
        gm = 3.055746029e-08 * exp(u * (1.041692e+00 + u * (-7.308075e-02 + u * 1.542922e-01)));
        q = 2.852200000e+00 + u * (8.403235e-02 + u * (5.364027e-02 + u * -1.273921e-02));
        gain_db = 1.867000000e-01 + u * (2.764786e-01 + u * (1.902891e-01 + u * -8.002854e-02));
        idd = 4.456000000e-06 + u * (1.906905e-12 + u * (-1.579475e-11 + u * 3.192329e-11));
      end
      else if (vc < 0.4727) begin
        u = vc - (0.2636);
        gm = 3.792619435e-08 * exp(u * (1.031368e+00 + u * (2.370676e-02 + u * 1.348317e-01)));
        q = 2.872000000e+00 + u * (1.047937e-01 + u * (4.564896e-02 + u * 4.284751e-02));
        gain_db = 2.521000000e-01 + u * (3.455603e-01 + u * (1.400872e-01 + u * 1.551370e-01));
        idd = 4.456000000e-06 + u * (-5.111292e-13 + u * (4.230735e-12 + u * -8.542853e-12));
      end
      else if (vc < 0.6818) begin
        u = vc - (0.4727);
        gm = 4.716114311e-08 * exp(u * (1.058968e+00 + u * (1.082867e-01 + u * 2.367338e-01)));
        q = 2.896300000e+00 + u * (1.295044e-01 + u * (7.252720e-02 + u * 2.729518e-02));
        gain_db = 3.319000000e-01 + u * (4.244939e-01 + u * (2.374046e-01 + u * 1.266986e-01));
        idd = 4.456000000e-06 + u * (1.376117e-13 + u * (-1.128196e-12 + u * 2.248119e-12));
      end
      else if (vc < 0.8909) begin
        u = vc - (0.6818);
        gm = 5.925791992e-08 * exp(u * (1.135305e+00 + u * (2.567898e-01 + u * 5.717678e-02)));
        q = 2.926800000e+00 + u * (1.634155e-01 + u * (8.964947e-02 + u * -9.733823e-02));
        gain_db = 4.322000000e-01 + u * (5.403953e-01 + u * (3.168827e-01 + u * -2.572253e-01));
        idd = 4.456000000e-06 + u * (-3.931763e-14 + u * (2.820490e-13 + u * -4.496238e-13));
      end
      else begin
        u = vc - (0.8909);
        gm = 7.602347084e-08 * exp(u * (1.250195e+00 + u * (2.926568e-01 + u * 5.717678e-02)));
        q = 2.964000000e+00 + u * (1.881392e-01 + u * (2.858920e-02 + u * -9.733823e-02));
        gain_db = 5.567000000e-01 + u * (6.391758e-01 + u * (1.555252e-01 + u * -2.572253e-01));
        idd = 4.456000000e-06 + u * (1.965882e-14 + u * (0.000000e+00 + u * -4.496238e-13));
      end
    end
    else begin // fs
      if (vc < -0.9909) begin
        u = vc - (-1.2000);
        gm = 1.164862629e-08 * exp(u * (8.473304e-01 + u * (-2.529608e-01 + u * 9.205179e-02)));
        q = 2.804000000e+00 + u * (2.600286e-02 + u * (1.301842e-02 + u * -7.000977e-04));
        gain_db = 6.085000000e-02 + u * (1.052098e-01 + u * (3.255631e-02 + u * 6.254588e-03));
        idd = 3.772000000e-06 + u * (-2.078511e-08 + u * (6.905433e-08 + u * -7.362183e-08));
      end
      else if (vc < -0.7818) begin
        u = vc - (-0.9909);
        gm = 1.376523849e-08 * exp(u * (7.536165e-01 + u * (-1.952167e-01 + u * 9.205179e-02)));
        q = 2.810000000e+00 + u * (3.135534e-02 + u * (1.257925e-02 + u * -7.000977e-04));
        gain_db = 8.433000000e-02 + u * (1.196452e-01 + u * (3.647981e-02 + u * 6.254588e-03));
        idd = 3.770000000e-06 + u * (-1.563448e-09 + u * (2.287136e-08 + u * -7.362183e-08));
      end
      else if (vc < -0.5727) begin
        u = vc - (-0.7818);
        gm = 1.599112412e-08 * exp(u * (6.840511e-01 + u * (-1.374726e-01 + u * 5.753898e-02)));
        q = 2.817100000e+00 + u * (3.652415e-02 + u * (1.214008e-02 + u * 3.500489e-03));
        gain_db = 1.110000000e-01 + u * (1.357215e-01 + u * (4.040332e-02 + u * 5.916256e-03));
        idd = 3.770000000e-06 + u * (-1.655506e-09 + u * (-2.331162e-08 + u * 3.996916e-08));
      end
      else if (vc < -0.3636) begin
        u = vc - (-0.5727);
        gm = 1.834916882e-08 * exp(u * (6.341074e-01 + u * (-1.013784e-01 + u * 5.300097e-02)));
        q = 2.825300000e+00 + u * (4.206028e-02 + u * (1.433593e-02 + u * -1.330186e-02));
        gain_db = 1.412000000e-01 + u * (1.533942e-01 + u * (4.411459e-02 + u * -1.132501e-02));
        idd = 3.769000000e-06 + u * (-6.161732e-09 + u * (1.761038e-09 + u * 2.312519e-08));
      end
      else if (vc < -0.1545) begin
        u = vc - (-0.3636);
        gm = 2.086823493e-08 * exp(u * (5.986630e-01 + u * (-6.813090e-02 + u * 3.058121e-02)));
        q = 2.834600000e+00 + u * (4.631078e-02 + u * (5.991677e-03 + u * 2.783094e-02));
        gain_db = 1.751000000e-01 + u * (1.703574e-01 + u * (3.701040e-02 + u * 2.844580e-02));
        idd = 3.768000000e-06 + u * (-2.391972e-09 + u * (1.626747e-08 + u * -2.308991e-08));
      end
      else if (vc < 0.0545) begin
        u = vc - (-0.1545);
        gm = 2.358732021e-08 * exp(u * (5.741819e-01 + u * (-4.894730e-02 + u * 3.274693e-02)));
        q = 2.844800000e+00 + u * (5.246704e-02 + u * (2.345003e-02 + u * -2.080461e-02));
        gain_db = 2.126000000e-01 + u * (1.895664e-01 + u * (5.485445e-02 + u * -1.264798e-02));
        idd = 3.768000000e-06 + u * (1.382416e-09 + u * (1.783169e-09 + u * -4.017990e-08));
      end
      else if (vc < 0.2636) begin
        u = vc - (0.0545);
        gm = 2.654587067e-08 * exp(u * (5.580132e-01 + u * (-2.841498e-02 + u * 2.753469e-02)));
        q = 2.856600000e+00 + u * (5.954285e-02 + u * (1.040553e-02 + u * -5.873297e-04));
        gain_db = 2.545000000e-01 + u * (2.108381e-01 + u * (4.692417e-02 + u * 6.792232e-03));
        idd = 3.768000000e-06 + u * (-3.137515e-09 + u * (-2.340963e-08 + u * 7.433346e-08));
      end
      else if (vc < 0.4727) begin
        u = vc - (0.2636);
        gm = 2.980166077e-08 * exp(u * (5.497418e-01 + u * (-1.114247e-02 + u * 2.700088e-02)));
        q = 2.869500000e+00 + u * (6.381741e-02 + u * (1.003710e-02 + u * 1.278979e-02));
        gain_db = 3.007000000e-01 + u * (2.313527e-01 + u * (5.118493e-02 + u * 9.428473e-03));
        idd = 3.767000000e-06 + u * (-3.177219e-09 + u * (2.321975e-08 + u * -3.837881e-08));
      end
      else if (vc < 0.6818) begin
        u = vc - (0.4727);
        gm = 3.342401987e-08 * exp(u * (5.486236e-01 + u * (5.795181e-03 + u * 2.674397e-02)));
        q = 2.883400000e+00 + u * (6.969254e-02 + u * (1.806014e-02 + u * -6.819840e-03));
        gain_db = 3.514000000e-01 + u * (2.539950e-01 + u * (5.709942e-02 + u * -7.541245e-04));
        idd = 3.767000000e-06 + u * (1.499190e-09 + u * (-8.552823e-10 + u * -3.019821e-08));
      end
      else if (vc < 0.8909) begin
        u = vc - (0.6818);
        gm = 3.750558631e-08 * exp(u * (5.545552e-01 + u * (2.257167e-02 + u * 3.038665e-02)));
        q = 2.898700000e+00 + u * (7.635074e-02 + u * (1.378205e-02 + u * -7.386432e-03));
        gain_db = 4.070000000e-01 + u * (2.777750e-01 + u * (5.662635e-02 + u * -6.411975e-03));
        idd = 3.767000000e-06 + u * (-2.819540e-09 + u * (-1.979862e-08 + u * 4.979164e-08));
      end
      else begin
        u = vc - (0.8909);
        gm = 4.217012696e-08 * exp(u * (5.679804e-01 + u * (4.163322e-02 + u * 3.038665e-02)));
        q = 2.915200000e+00 + u * (8.114553e-02 + u * (9.148543e-03 + u * -7.386432e-03));
        gain_db = 4.675000000e-01 + u * (3.006151e-01 + u * (5.260412e-02 + u * -6.411975e-03));
        idd = 3.766000000e-06 + u * (-4.568231e-09 + u * (1.143568e-08 + u * 4.979164e-08));
      end
    end

    gmq = gm * sqrt(c1 / c2) / q;
    gm1 = gmq * pow(10, gain_db / 20);

    // INTEGRATORS
    vin = V(inp, inn);
    va = V(bpp, bpn);
    vb = V(lpp, lpn);
    I(bpp, bpn) <+ c1 * ddt(va) + gmq * va + gm * vb - gm1 * limit * tanh(vin / limit);
    I(lpp, lpn) <+ c2 * ddt(vb) - gm * va;

    // COMMON MODE
    cma = (V(bpp) + V(bpn)) / 2 - V(vcm);
    cmb = (V(lpp) + V(lpn)) / 2 - V(vcm);
    I(bpp, vcm) <+ gcm * cma;
    I(bpn, vcm) <+ gcm * cma;
    I(lpp, vcm) <+ gcm * cmb;
    I(lpn, vcm) <+ gcm * cmb;

    // SUPPLY
    I(vdd, vss) <+ idd;
  end
endmodule
