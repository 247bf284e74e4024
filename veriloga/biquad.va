// Gm-C bandpass biquad as two integrators in its own Gm and C, written from the characterisation table
`include "constants.vams"
`include "disciplines.vams"

module biquad(vdd, vss, inp, inn, bpp, bpn, lpp, lpn, vcp, vcn, vcm);
  inout vdd, vss, inp, inn, bpp, bpn, lpp, lpn, vcp, vcn, vcm;
  electrical vdd, vss, inp, inn, bpp, bpn, lpp, lpn, vcp, vcn, vcm;

  parameter integer corner = 0 from [0:4]; // tt ss_hot ff_cold sf fs
  parameter real c1 = 5.184000000e-13; // node A, floating
  parameter real c2 = 6.739200000e-13; // node B, floating
  parameter real limit = 1.9; // input stage tanh limit (V)
  parameter real gcm = 0.001; // common-mode conductance to vcm

  real vc, u, gm, q, gain_db, idd, gmq, gm1, vin, va, vb, cma, cmb;

  analog begin
    vc = min(max(V(vcp, vcn), -1.4500), 1.3000);

    // CHARACTERISED LAW
    if (corner == 0) begin // tt
      if (vc < -1.2000) begin
        u = vc - (-1.4500);
        gm = 9.164094077e-09 * exp(u * (1.275557e+00 + u * (-5.947583e-01 + u * 2.382553e-01)));
        q = 2.801300000e+00 + u * (2.009449e-02 + u * (1.983303e-02 + u * -1.044405e-02));
        gain_db = 2.344000000e-02 + u * (7.049462e-02 + u * (3.747228e-02 + u * -3.563046e-03));
        idd = 3.909000000e-06 + u * (-7.690599e-09 + u * (1.814359e-08 + u * -1.352479e-08));
      end
      else if (vc < -0.9500) begin
        u = vc - (-1.2000);
        gm = 1.219142152e-08 * exp(u * (1.022850e+00 + u * (-4.160668e-01 + u * 2.382553e-01)));
        q = 2.807400000e+00 + u * (2.805275e-02 + u * (1.200000e-02 + u * -1.044405e-02));
        gain_db = 4.335000000e-02 + u * (8.856269e-02 + u * (3.480000e-02 + u * -3.563046e-03));
        idd = 3.908000000e-06 + u * (-1.154701e-09 + u * (8.000000e-09 + u * -1.352479e-08));
      end
      else if (vc < -0.7000) begin
        u = vc - (-0.9500);
        gm = 1.539686200e-08 * exp(u * (8.594899e-01 + u * (-2.373753e-01 + u * 1.040301e-01)));
        q = 2.815000000e+00 + u * (3.209449e-02 + u * (4.166965e-03 + u * 2.022023e-02));
        gain_db = 6.761000000e-02 + u * (1.052946e-01 + u * (3.212772e-02 + u * 1.461523e-02));
        idd = 3.908000000e-06 + u * (3.094011e-10 + u * (-2.143594e-09 + u * 3.623957e-09));
      end
      else if (vc < -0.4500) begin
        u = vc - (-0.7000);
        gm = 1.883705072e-08 * exp(u * (7.603079e-01 + u * (-1.593527e-01 + u * 7.699682e-02)));
        q = 2.823600000e+00 + u * (3.796927e-02 + u * (1.933214e-02 + u * -1.283688e-02));
        gain_db = 9.617000000e-02 + u * (1.240988e-01 + u * (4.308914e-02 + u * -5.617865e-03));
        idd = 3.908000000e-06 + u * (-8.290377e-11 + u * (5.743742e-10 + u * -9.710363e-10));
      end
      else if (vc < -0.2000) begin
        u = vc - (-0.4500);
        gm = 2.258184392e-08 * exp(u * (6.950684e-01 + u * (-1.016051e-01 + u * 4.884512e-02)));
        q = 2.834100000e+00 + u * (4.522842e-02 + u * (9.704477e-03 + u * 5.527304e-03));
        gain_db = 1.298000000e-01 + u * (1.445901e-01 + u * (3.887574e-02 + u * 1.425623e-02));
        idd = 3.908000000e-06 + u * (2.221400e-11 + u * (-1.539031e-10 + u * 2.601883e-10));
      end
      else if (vc < 0.0500) begin
        u = vc - (-0.2000);
        gm = 2.671769849e-08 * exp(u * (6.534243e-01 + u * (-6.497128e-02 + u * 4.250385e-02)));
        q = 2.846100000e+00 + u * (5.111703e-02 + u * (1.384995e-02 + u * 3.527669e-03));
        gain_db = 1.686000000e-01 + u * (1.667010e-01 + u * (4.956791e-02 + u * 1.712941e-03));
        idd = 3.908000000e-06 + u * (-5.952234e-12 + u * (4.123813e-11 + u * -6.971678e-11));
      end
      else if (vc < 0.3000) begin
        u = vc - (0.0500);
        gm = 3.135223985e-08 * exp(u * (6.289082e-01 + u * (-3.309340e-02 + u * 3.851629e-02)));
        q = 2.859800000e+00 + u * (5.870345e-02 + u * (1.649571e-02 + u * 5.962021e-03));
        gain_db = 2.134000000e-01 + u * (1.918061e-01 + u * (5.085262e-02 + u * 1.089200e-02));
        idd = 3.908000000e-06 + u * (1.594936e-12 + u * (-1.104945e-11 + u * 1.867883e-11));
      end
      else if (vc < 0.5500) begin
        u = vc - (0.3000);
        gm = 3.663654471e-08 * exp(u * (6.195833e-01 + u * (-4.206179e-03 + u * 3.421948e-02)));
        q = 2.875600000e+00 + u * (6.806918e-02 + u * (2.096722e-02 + u * -8.175752e-03));
        gain_db = 2.647000000e-01 + u * (2.192747e-01 + u * (5.902162e-02 + u * -6.880959e-03));
        idd = 3.908000000e-06 + u * (-4.275085e-13 + u * (2.959674e-12 + u * -4.998561e-12));
      end
      else if (vc < 0.8000) begin
        u = vc - (0.5500);
        gm = 4.278612389e-08 * exp(u * (6.238963e-01 + u * (2.145843e-02 + u * 3.723811e-02)));
        q = 2.893800000e+00 + u * (7.701984e-02 + u * (1.483541e-02 + u * 1.140987e-03));
        gain_db = 3.231000000e-01 + u * (2.474953e-01 + u * (5.386090e-02 + u * 1.023183e-02));
        idd = 3.908000000e-06 + u * (1.150985e-13 + u * (-7.892465e-13 + u * 1.315411e-12));
      end
      else if (vc < 1.0500) begin
        u = vc - (0.8000);
        gm = 5.010450490e-08 * exp(u * (6.416077e-01 + u * (4.938701e-02 + u * 5.696832e-02)));
        q = 2.914000000e+00 + u * (8.465148e-02 + u * (1.569115e-02 + u * -9.188197e-03));
        gain_db = 3.885000000e-01 + u * (2.763442e-01 + u * (6.153477e-02 + u * -4.044637e-02));
        idd = 3.908000000e-06 + u * (-3.288527e-14 + u * (1.973116e-13 + u * -2.630822e-13));
      end
      else begin
        u = vc - (1.0500);
        gm = 5.905620772e-08 * exp(u * (6.769828e-01 + u * (9.211325e-02 + u * 5.696832e-02)));
        q = 2.936000000e+00 + u * (9.077426e-02 + u * (8.800000e-03 + u * -9.188197e-03));
        gain_db = 4.608000000e-01 + u * (2.995279e-01 + u * (3.120000e-02 + u * -4.044637e-02));
        idd = 3.908000000e-06 + u * (1.644264e-14 + u * (0.000000e+00 + u * -2.630822e-13));
      end
    end
    else if (corner == 1) begin // ss_hot
      if (vc < -1.2000) begin
        u = vc - (-1.4500);
        gm = 2.202678190e-09 * exp(u * (2.679677e+00 + u * (-2.458661e+00 + u * 1.318962e+00)));
        q = 2.772100000e+00 + u * (5.259081e-02 + u * (-5.544871e-03 + u * 1.272649e-02));
        gain_db = -1.041000000e-02 + u * (1.485106e-01 + u * (-2.406385e-02 + u * 5.992513e-02));
        idd = 1.979000000e-06 + u * (-1.040955e-08 + u * (3.445732e-08 + u * -3.527643e-08));
      end
      else if (vc < -0.9500) begin
        u = vc - (-1.2000);
        gm = 3.767967211e-09 * exp(u * (1.697652e+00 + u * (-1.469440e+00 + u * 1.318962e+00)));
        q = 2.785100000e+00 + u * (5.220459e-02 + u * (4.000000e-03 + u * 1.272649e-02));
        gain_db = 2.615000000e-02 + u * (1.477147e-01 + u * (2.088000e-02 + u * 5.992513e-02));
        idd = 1.978000000e-06 + u * (2.047766e-10 + u * (8.000000e-09 + u * -3.527643e-08));
      end
      else if (vc < -0.7000) begin
        u = vc - (-0.9500);
        gm = 5.364039780e-09 * exp(u * (1.210237e+00 + u * (-4.802184e-01 + u * 2.047105e-01)));
        q = 2.798600000e+00 + u * (5.659081e-02 + u * (1.354487e-02 + u * 1.316753e-02));
        gain_db = 6.532000000e-02 + u * (1.693906e-01 + u * (6.582385e-02 + u * 2.037436e-02));
        idd = 1.978000000e-06 + u * (-2.409553e-09 + u * (-1.845732e-08 + u * 4.838213e-08));
      end
      else if (vc < -0.4500) begin
        u = vc - (-0.7000);
        gm = 7.067180717e-09 * exp(u * (1.008511e+00 + u * (-3.266856e-01 + u * 2.041603e-01)));
        q = 2.813800000e+00 + u * (6.583216e-02 + u * (2.342052e-02 + u * 5.003402e-03));
        gain_db = 1.121000000e-01 + u * (2.061228e-01 + u * (8.110462e-02 + u * 1.281743e-02));
        idd = 1.977000000e-06 + u * (-2.566564e-09 + u * (1.782928e-08 + u * -3.025208e-08));
      end
      else if (vc < -0.2000) begin
        u = vc - (-0.4500);
        gm = 8.938444615e-09 * exp(u * (8.834485e-01 + u * (-1.735654e-01 + u * 9.593394e-02)));
        q = 2.831800000e+00 + u * (7.848055e-02 + u * (2.717307e-02 + u * 1.801887e-02));
        gain_db = 1.689000000e-01 + u * (2.490783e-01 + u * (9.071769e-02 + u * 2.307590e-02));
        idd = 1.977000000e-06 + u * (6.758088e-10 + u * (-4.859785e-09 + u * 8.626201e-09));
      end
      else if (vc < 0.0500) begin
        u = vc - (-0.2000);
        gm = 1.104386254e-08 * exp(u * (8.146534e-01 + u * (-1.016149e-01 + u * 7.014036e-02)));
        q = 2.853400000e+00 + u * (9.544563e-02 + u * (4.068722e-02 + u * -1.307887e-02));
        gain_db = 2.372000000e-01 + u * (2.987639e-01 + u * (1.080246e-01 + u * 1.647895e-02));
        idd = 1.977000000e-06 + u * (-1.366712e-10 + u * (1.609866e-09 + u * -4.252723e-09));
      end
      else if (vc < 0.3000) begin
        u = vc - (0.0500);
        gm = 1.346755168e-08 * exp(u * (7.769973e-01 + u * (-4.900964e-02 + u * 7.049580e-02)));
        q = 2.879600000e+00 + u * (1.133369e-01 + u * (3.087807e-02 + u * 2.789660e-02));
        gain_db = 3.189000000e-01 + u * (3.558660e-01 + u * (1.203838e-01 + u * 1.340828e-02));
        idd = 1.977000000e-06 + u * (-1.291240e-10 + u * (-1.579677e-09 + u * 8.384692e-09));
      end
      else if (vc < 0.5500) begin
        u = vc - (0.3000);
        gm = 1.632293096e-08 * exp(u * (7.657104e-01 + u * (3.862209e-03 + u * 6.238388e-02)));
        q = 2.910300000e+00 + u * (1.340066e-01 + u * (5.180052e-02 + u * -1.530754e-02));
        gain_db = 4.156000000e-01 + u * (4.185720e-01 + u * (1.304400e-01 + u * 1.948793e-02));
        idd = 1.977000000e-06 + u * (6.531673e-10 + u * (4.708842e-09 + u * -2.928604e-08));
      end
      else if (vc < 0.8000) begin
        u = vc - (0.5500);
        gm = 1.979075022e-08 * exp(u * (7.793385e-01 + u * (5.065012e-02 + u * 1.015742e-01)));
        q = 2.946800000e+00 + u * (1.570367e-01 + u * (4.031986e-02 + u * 2.053356e-02));
        gain_db = 5.287000000e-01 + u * (4.874460e-01 + u * (1.450560e-01 + u * -1.455998e-02));
        idd = 1.977000000e-06 + u * (-2.483545e-09 + u * (-1.725569e-08 + u * 4.475949e-08));
      end
      else if (vc < 1.0500) begin
        u = vc - (0.8000);
        gm = 2.416250429e-08 * exp(u * (8.237087e-01 + u * (1.268307e-01 + u * 1.244721e-01)));
        q = 2.988900000e+00 + u * (1.810467e-01 + u * (5.572003e-02 + u * -1.308267e-01));
        gain_db = 6.594000000e-01 + u * (5.572440e-01 + u * (1.341360e-01 + u * -2.940480e-01));
        idd = 1.976000000e-06 + u * (-2.718987e-09 + u * (1.631392e-08 + u * -2.175190e-08));
      end
      else begin
        u = vc - (1.0500);
        gm = 2.998211385e-08 * exp(u * (9.104626e-01 + u * (2.201848e-01 + u * 1.244721e-01)));
        q = 3.035600000e+00 + u * (1.843767e-01 + u * (-4.240000e-02 + u * -1.308267e-01));
        gain_db = 8.025000000e-01 + u * (5.691780e-01 + u * (-8.640000e-02 + u * -2.940480e-01));
        idd = 1.976000000e-06 + u * (1.359494e-09 + u * (0.000000e+00 + u * -2.175190e-08));
      end
    end
    else if (corner == 2) begin // ff_cold
      if (vc < -1.2000) begin
        u = vc - (-1.4500);
        gm = 2.695304092e-08 * exp(u * (8.373571e-01 + u * (-2.543378e-01 + u * 8.182453e-02)));
        q = 2.823900000e+00 + u * (9.453542e-03 + u * (3.527875e-02 + u * -2.997166e-02));
        gain_db = 3.361000000e-02 + u * (5.283414e-02 + u * (3.447519e-02 + u * -1.620692e-02));
        idd = 7.483000000e-06 + u * (2.717968e-09 + u * (-1.630781e-08 + u * 2.174374e-08));
      end
      else if (vc < -0.9500) begin
        u = vc - (-1.2000);
        gm = 3.274721106e-08 * exp(u * (7.255303e-01 + u * (-1.929694e-01 + u * 8.182453e-02)));
        q = 2.828000000e+00 + u * (2.147323e-02 + u * (1.280000e-02 + u * -2.997166e-02));
        gain_db = 4.872000000e-02 + u * (6.703293e-02 + u * (2.232000e-02 + u * -1.620692e-02));
        idd = 7.483000000e-06 + u * (-1.358984e-09 + u * (0.000000e+00 + u * 2.174374e-08));
      end
      else if (vc < -0.7000) begin
        u = vc - (-0.9500);
        gm = 3.883874382e-08 * exp(u * (6.443877e-01 + u * (-1.316010e-01 + u * 5.298730e-02)));
        q = 2.833700000e+00 + u * (2.225354e-02 + u * (-9.678747e-03 + u * 4.105831e-02));
        gain_db = 6.662000000e-02 + u * (7.515414e-02 + u * (1.016481e-02 + u * 2.919458e-02));
        idd = 7.483000000e-06 + u * (2.717968e-09 + u * (1.630781e-08 + u * -4.471871e-08));
      end
      else if (vc < -0.4500) begin
        u = vc - (-0.7000);
        gm = 4.529144198e-08 * exp(u * (5.885223e-01 + u * (-9.186051e-02 + u * 3.567626e-02)));
        q = 2.839300000e+00 + u * (2.511260e-02 + u * (2.111499e-02 + u * -3.826159e-02));
        gain_db = 8.650000000e-02 + u * (8.571053e-02 + u * (3.206075e-02 + u * -2.761142e-02));
        idd = 7.484000000e-06 + u * (2.487113e-09 + u * (-1.723122e-08 + u * 2.913109e-08));
      end
      else if (vc < -0.2000) begin
        u = vc - (-0.4500);
        gm = 5.219907858e-08 * exp(u * (5.492814e-01 + u * (-6.510331e-02 + u * 3.214779e-02)));
        q = 2.846300000e+00 + u * (2.849605e-02 + u * (-7.581206e-03 + u * 4.158806e-02));
        gain_db = 1.095000000e-01 + u * (9.656376e-02 + u * (1.135219e-02 + u * 3.517109e-02));
        idd = 7.484000000e-06 + u * (-6.664200e-10 + u * (4.617092e-09 + u * -7.805648e-09));
      end
      else if (vc < 0.0500) begin
        u = vc - (-0.2000);
        gm = 5.966935331e-08 * exp(u * (5.227574e-01 + u * (-4.099247e-02 + u * 2.514721e-02)));
        q = 2.853600000e+00 + u * (3.250321e-02 + u * (2.360984e-02 + u * -4.489063e-02));
        gain_db = 1.349000000e-01 + u * (1.088344e-01 + u * (3.773050e-02 + u * -3.627294e-02));
        idd = 7.484000000e-06 + u * (1.785670e-10 + u * (-1.237144e-09 + u * 2.091503e-09));
      end
      else if (vc < 0.3000) begin
        u = vc - (0.0500);
        gm = 6.785267441e-08 * exp(u * (5.069763e-01 + u * (-2.213206e-02 + u * 2.175004e-02)));
        q = 2.862500000e+00 + u * (3.589113e-02 + u * (-1.005814e-02 + u * 4.837447e-02));
        gain_db = 1.639000000e-01 + u * (1.208985e-01 + u * (1.052580e-02 + u * 4.592067e-02));
        idd = 7.484000000e-06 + u * (-4.784807e-11 + u * (3.314835e-10 + u * -5.603650e-10));
      end
      else if (vc < 0.5500) begin
        u = vc - (0.3000);
        gm = 7.694104445e-08 * exp(u * (4.999884e-01 + u * (-5.819527e-03 + u * 2.229191e-02)));
        q = 2.871600000e+00 + u * (3.993227e-02 + u * (2.622272e-02 + u * -4.620725e-02));
        gain_db = 1.955000000e-01 + u * (1.347715e-01 + u * (4.496630e-02 + u * -3.860976e-02));
        idd = 7.484000000e-06 + u * (1.282526e-11 + u * (-8.879023e-11 + u * 1.499568e-10));
      end
      else if (vc < 0.8000) begin
        u = vc - (0.5500);
        gm = 8.718402966e-08 * exp(u * (5.012584e-01 + u * (1.089941e-02 + u * 2.362237e-02)));
        q = 2.882500000e+00 + u * (4.437977e-02 + u * (-8.432724e-03 + u * 4.045454e-02));
        gain_db = 2.314000000e-01 + u * (1.500154e-01 + u * (1.600899e-02 + u * 3.811836e-02));
        idd = 7.484000000e-06 + u * (-3.452954e-12 + u * (2.367740e-11 + u * -3.946233e-11));
      end
      else if (vc < 1.0500) begin
        u = vc - (0.8000);
        gm = 9.892738325e-08 * exp(u * (5.111373e-01 + u * (2.861619e-02 + u * 2.734581e-02)));
        q = 2.893700000e+00 + u * (4.774864e-02 + u * (2.190818e-02 + u * -1.961091e-02));
        gain_db = 2.705000000e-01 + u * (1.651670e-01 + u * (4.459775e-02 + u * -1.786367e-02));
        idd = 7.484000000e-06 + u * (9.865581e-13 + u * (-5.919349e-12 + u * 7.892465e-12));
      end
      else begin
        u = vc - (1.0500);
        gm = 1.126613246e-07 * exp(u * (5.305727e-01 + u * (4.912554e-02 + u * 2.734581e-02)));
        q = 2.906700000e+00 + u * (5.502568e-02 + u * (7.200000e-03 + u * -1.961091e-02));
        gain_db = 3.143000000e-01 + u * (1.841165e-01 + u * (3.120000e-02 + u * -1.786367e-02));
        idd = 7.484000000e-06 + u * (-4.932791e-13 + u * (0.000000e+00 + u * 7.892465e-12));
      end
    end
    else if (corner == 3) begin // sf
      if (vc < -1.2000) begin
        u = vc - (-1.4500);
        gm = 4.381187079e-09 * exp(u * (3.005552e+00 + u * (-2.653132e+00 + u * 1.361309e+00)));
        q = 2.790200000e+00 + u * (2.056047e-02 + u * (1.943721e-02 + u * -1.631628e-02));
        gain_db = -4.203000000e-03 + u * (7.794394e-02 + u * (-1.053966e-02 + u * 3.172755e-02));
        idd = 4.236000000e-06 + u * (-7.691585e-09 + u * (1.814951e-08 + u * -1.353268e-08));
      end
      else if (vc < -0.9500) begin
        u = vc - (-1.2000);
        gm = 8.037815072e-09 * exp(u * (1.934231e+00 + u * (-1.632151e+00 + u * 1.361309e+00)));
        q = 2.796300000e+00 + u * (2.721977e-02 + u * (7.200000e-03 + u * -1.631628e-02));
        gain_db = 1.512000000e-02 + u * (7.862303e-02 + u * (1.325600e-02 + u * 3.172755e-02));
        idd = 4.235000000e-06 + u * (-1.154207e-09 + u * (8.000000e-09 + u * -1.353268e-08));
      end
      else if (vc < -0.7000) begin
        u = vc - (-0.9500);
        gm = 1.202485835e-08 * exp(u * (1.373401e+00 + u * (-6.111689e-01 + u * 3.001957e-01)));
        q = 2.803300000e+00 + u * (2.776047e-02 + u * (-5.037208e-03 + u * 4.958139e-02));
        gain_db = 3.610000000e-02 + u * (9.119994e-02 + u * (3.705166e-02 + u * 2.587426e-02));
        idd = 4.235000000e-06 + u * (3.084145e-10 + u * (-2.149513e-09 + u * 3.663419e-09));
      end
      else if (vc < -0.4500) begin
        u = vc - (-0.7000);
        gm = 1.639241584e-08 * exp(u * (1.124103e+00 + u * (-3.860221e-01 + u * 2.326202e-01)));
        q = 2.810700000e+00 + u * (3.453837e-02 + u * (3.214883e-02 + u * -2.840927e-02));
        gain_db = 6.162000000e-02 + u * (1.145772e-01 + u * (5.645735e-02 + u * 4.295425e-03));
        idd = 4.235000000e-06 + u * (-7.945082e-11 + u * (5.980515e-10 + u * -1.120993e-09));
      end
      else if (vc < -0.2000) begin
        u = vc - (-0.4500);
        gm = 2.127117558e-08 * exp(u * (9.747085e-01 + u * (-2.115569e-01 + u * 1.194692e-01)));
        q = 2.820900000e+00 + u * (4.528605e-02 + u * (1.084188e-02 + u * 1.285569e-02));
        gain_db = 9.386000000e-02 + u * (1.436113e-01 + u * (5.967892e-02 + u * 1.326404e-02));
        idd = 4.235000000e-06 + u * (9.388745e-12 + u * (-2.426933e-10 + u * 8.205533e-10));
      end
      else if (vc < 0.0500) begin
        u = vc - (-0.2000);
        gm = 2.683412559e-08 * exp(u * (8.913305e-01 + u * (-1.219550e-01 + u * 9.513995e-02)));
        q = 2.833100000e+00 + u * (5.311743e-02 + u * (2.048365e-02 + u * 8.986492e-03));
        gain_db = 1.337000000e-01 + u * (1.759377e-01 + u * (6.962696e-02 + u * 2.328840e-02));
        idd = 4.235000000e-06 + u * (4.189584e-11 + u * (3.727217e-10 + u * -2.161220e-09));
      end
      else if (vc < 0.3000) begin
        u = vc - (0.0500);
        gm = 3.332711830e-08 * exp(u * (8.481918e-01 + u * (-5.060000e-02 + u * 7.766958e-02)));
        q = 2.847800000e+00 + u * (6.504422e-02 + u * (2.722352e-02 + u * -4.001664e-03));
        gain_db = 1.824000000e-01 + u * (2.151178e-01 + u * (8.709326e-02 + u * -7.857647e-03));
        idd = 4.235000000e-06 + u * (-1.769721e-10 + u * (-1.248193e-09 + u * 7.824327e-09));
      end
      else if (vc < 0.5500) begin
        u = vc - (0.3000);
        gm = 4.111900665e-08 * exp(u * (8.374548e-01 + u * (7.652192e-03 + u * 7.996642e-02)));
        q = 2.865700000e+00 + u * (7.790567e-02 + u * (2.422227e-02 + u * 3.902016e-02));
        gain_db = 2.415000000e-01 + u * (2.571911e-01 + u * (8.120002e-02 + u * 1.041422e-01));
        idd = 4.235000000e-06 + u * (6.659925e-10 + u * (4.620052e-09 + u * -2.913609e-08));
      end
      else if (vc < 0.8000) begin
        u = vc - (0.5500);
        gm = 5.078301308e-08 * exp(u * (8.562746e-01 + u * (6.762701e-02 + u * 1.177270e-01)));
        q = 2.887300000e+00 + u * (9.733309e-02 + u * (5.348739e-02 + u * -4.327899e-02));
        gain_db = 3.125000000e-01 + u * (3.173178e-01 + u * (1.593067e-01 + u * -8.871110e-02));
        idd = 4.235000000e-06 + u * (-2.486998e-09 + u * (-1.723201e-08 + u * 4.472002e-08));
      end
      else if (vc < 1.0500) begin
        u = vc - (0.8000);
        gm = 6.328806358e-08 * exp(u * (9.121620e-01 + u * (1.559223e-01 + u * 1.338454e-01)));
        q = 2.914300000e+00 + u * (1.159620e-01 + u * (2.102815e-02 + u * -5.150420e-02));
        gain_db = 4.004000000e-01 + u * (3.803378e-01 + u * (9.277333e-02 + u * -1.332978e-01));
        idd = 4.234000000e-06 + u * (-2.718001e-09 + u * (1.630800e-08 + u * -2.174400e-08));
      end
      else begin
        u = vc - (1.0500);
        gm = 8.044499882e-08 * exp(u * (1.015219e+00 + u * (2.563063e-01 + u * 1.338454e-01)));
        q = 2.943800000e+00 + u * (1.168190e-01 + u * (-1.760000e-02 + u * -5.150420e-02));
        gain_db = 4.992000000e-01 + u * (4.017311e-01 + u * (-7.200000e-03 + u * -1.332978e-01));
        idd = 4.234000000e-06 + u * (1.359000e-09 + u * (0.000000e+00 + u * -2.174400e-08));
      end
    end
    else begin // fs
      if (vc < -1.2000) begin
        u = vc - (-1.4500);
        gm = 1.216349387e-08 * exp(u * (7.953787e-01 + u * (-2.351053e-01 + u * 7.697803e-02)));
        q = 2.800700000e+00 + u * (2.619929e-02 + u * (3.604272e-03 + u * 7.994304e-03));
        gain_db = 5.996000000e-02 + u * (9.672339e-02 + u * (2.357964e-02 + u * 8.667153e-03));
        idd = 3.578000000e-06 + u * (-4.765766e-09 + u * (4.594599e-09 + u * -6.126131e-09));
      end
      else if (vc < -0.9500) begin
        u = vc - (-1.2000);
        gm = 1.464051293e-08 * exp(u * (6.922595e-01 + u * (-1.773717e-01 + u * 7.697803e-02)));
        q = 2.807600000e+00 + u * (2.950036e-02 + u * (9.600000e-03 + u * 7.994304e-03));
        gain_db = 8.575000000e-02 + u * (1.101383e-01 + u * (3.008000e-02 + u * 8.667153e-03));
        idd = 3.577000000e-06 + u * (-3.617117e-09 + u * (0.000000e+00 + u * -6.126131e-09));
      end
      else if (vc < -0.7000) begin
        u = vc - (-0.9500);
        gm = 1.723555602e-08 * exp(u * (6.180070e-01 + u * (-1.196382e-01 + u * 4.621013e-02)));
        q = 2.815700000e+00 + u * (3.579929e-02 + u * (1.559573e-02 + u * -1.437152e-02));
        gain_db = 1.153000000e-01 + u * (1.268034e-01 + u * (3.658036e-02 + u * -1.197576e-02));
        idd = 3.576000000e-06 + u * (-4.765766e-09 + u * (-4.594599e-09 + u * 3.063066e-08));
      end
      else if (vc < -0.4500) begin
        u = vc - (-0.7000);
        gm = 1.997978178e-08 * exp(u * (5.668523e-01 + u * (-8.498062e-02 + u * 3.381768e-02)));
        q = 2.825400000e+00 + u * (4.090249e-02 + u * (4.817087e-03 + u * -1.708219e-03));
        gain_db = 1.491000000e-01 + u * (1.428481e-01 + u * (2.759854e-02 + u * 4.035902e-03));
        idd = 3.575000000e-06 + u * (-1.319817e-09 + u * (1.837839e-08 + u * -5.239650e-08));
      end
      else if (vc < -0.2000) begin
        u = vc - (-0.4500);
        gm = 2.291177641e-08 * exp(u * (5.307028e-01 + u * (-5.961736e-02 + u * 2.743793e-02)));
        q = 2.835900000e+00 + u * (4.299074e-02 + u * (3.535923e-03 + u * 2.760440e-02));
        gain_db = 1.866000000e-01 + u * (1.574041e-01 + u * (3.062547e-02 + u * 2.143216e-02));
        idd = 3.575000000e-06 + u * (-1.954964e-09 + u * (-2.091898e-08 + u * 5.095533e-08));
      end
      else if (vc < 0.0500) begin
        u = vc - (-0.2000);
        gm = 2.607636528e-08 * exp(u * (5.060387e-01 + u * (-3.903891e-02 + u * 2.096907e-02)));
        q = 2.847300000e+00 + u * (4.993453e-02 + u * (2.423922e-02 + u * -3.190937e-02));
        gain_db = 2.282000000e-01 + u * (1.767354e-01 + u * (4.669959e-02 + u * -1.936453e-02));
        idd = 3.574000000e-06 + u * (-2.860328e-09 + u * (1.729752e-08 + u * -2.342484e-08));
      end
      else if (vc < 0.3000) begin
        u = vc - (0.0500);
        gm = 2.953059210e-08 * exp(u * (4.904510e-01 + u * (-2.331211e-02 + u * 2.192810e-02)));
        q = 2.860800000e+00 + u * (5.607113e-02 + u * (3.071945e-04 + u * 1.683308e-02));
        gain_db = 2.750000000e-01 + u * (1.964543e-01 + u * (3.217619e-02 + u * 1.122597e-02));
        idd = 3.574000000e-06 + u * (1.396276e-09 + u * (-2.711062e-10 + u * -2.125599e-08));
      end
      else if (vc < 0.5500) begin
        u = vc - (0.3000);
        gm = 3.334557580e-08 * exp(u * (4.829064e-01 + u * (-6.866035e-03 + u * 1.921196e-02)));
        q = 2.875100000e+00 + u * (5.938093e-02 + u * (1.293200e-02 + u * 9.377064e-03));
        gain_db = 3.263000000e-01 + u * (2.146473e-01 + u * (4.059566e-02 + u * 1.286066e-02));
        idd = 3.574000000e-06 + u * (-2.724775e-09 + u * (-1.621310e-08 + u * 4.444879e-08));
      end
      else if (vc < 0.8000) begin
        u = vc - (0.5500);
        gm = 3.761950882e-08 * exp(u * (4.830756e-01 + u * (7.542934e-03 + u * 1.578141e-02)));
        q = 2.890900000e+00 + u * (6.760513e-02 + u * (1.996480e-02 + u * -2.234133e-02));
        gain_db = 3.827000000e-01 + u * (2.373565e-01 + u * (5.024116e-02 + u * -1.146859e-02));
        idd = 3.573000000e-06 + u * (-2.497176e-09 + u * (1.712349e-08 + u * -2.853915e-08));
      end
      else if (vc < 1.0500) begin
        u = vc - (0.8000);
        gm = 4.247899403e-08 * exp(u * (4.898061e-01 + u * (1.937899e-02 + u * 2.690458e-02)));
        q = 2.908700000e+00 + u * (7.339853e-02 + u * (3.208800e-03 + u * 9.588267e-03));
        gain_db = 4.450000000e-01 + u * (2.603267e-01 + u * (4.163971e-02 + u * -5.386281e-03));
        idd = 3.573000000e-06 + u * (7.134789e-10 + u * (-4.280873e-09 + u * 5.707831e-09));
      end
      else begin
        u = vc - (1.0500);
        gm = 4.809089169e-08 * exp(u * (5.045402e-01 + u * (3.955743e-02 + u * 2.690458e-02)));
        q = 2.927400000e+00 + u * (7.680073e-02 + u * (1.040000e-02 + u * 9.588267e-03));
        gain_db = 5.126000000e-01 + u * (2.801366e-01 + u * (3.760000e-02 + u * -5.386281e-03));
        idd = 3.573000000e-06 + u * (-3.567394e-10 + u * (0.000000e+00 + u * 5.707831e-09));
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
