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
        gm = 9.165282488e-09 * exp(u * (1.275386e+00 + u * (-5.946251e-01 + u * 2.381925e-01)));
        q = 2.800500000e+00 + u * (1.811137e-02 + u * (2.213179e-02 + u * -1.350906e-02));
        gain_db = 2.206000000e-02 + u * (6.648833e-02 + u * (3.515004e-02 + u * -3.773388e-03));
        idd = 3.909000000e-06 + u * (-7.690599e-09 + u * (1.814359e-08 + u * -1.352479e-08));
      end
      else if (vc < -0.9500) begin
        u = vc - (-1.2000);
        gm = 1.219257279e-08 * exp(u * (1.022735e+00 + u * (-4.159807e-01 + u * 2.381925e-01)));
        q = 2.806200000e+00 + u * (2.664432e-02 + u * (1.200000e-02 + u * -1.350906e-02));
        gain_db = 4.082000000e-02 + u * (8.335584e-02 + u * (3.232000e-02 + u * -3.773388e-03));
        idd = 3.908000000e-06 + u * (-1.154701e-09 + u * (8.000000e-09 + u * -1.352479e-08));
      end
      else if (vc < -0.7000) begin
        u = vc - (-0.9500);
        gm = 1.539793900e-08 * exp(u * (8.594057e-01 + u * (-2.373363e-01 + u * 1.040261e-01)));
        q = 2.813400000e+00 + u * (3.011137e-02 + u * (1.868206e-03 + u * 2.274530e-02));
        gain_db = 6.362000000e-02 + u * (9.880833e-02 + u * (2.948996e-02 + u * 1.566694e-02));
        idd = 3.908000000e-06 + u * (3.094011e-10 + u * (-2.143594e-09 + u * 3.623957e-09));
      end
      else if (vc < -0.4500) begin
        u = vc - (-0.7000);
        gm = 1.883801630e-08 * exp(u * (7.602424e-01 + u * (-1.593167e-01 + u * 7.693584e-02)));
        q = 2.821400000e+00 + u * (3.531021e-02 + u * (1.892718e-02 + u * -1.347212e-02));
        gain_db = 9.041000000e-02 + u * (1.164909e-01 + u * (4.124016e-02 + u * -7.054364e-03));
        idd = 3.908000000e-06 + u * (-8.290377e-11 + u * (5.743742e-10 + u * -9.710363e-10));
      end
      else if (vc < -0.2000) begin
        u = vc - (-0.4500);
        gm = 2.258266095e-08 * exp(u * (6.950095e-01 + u * (-1.016149e-01 + u * 4.884584e-02)));
        q = 2.831200000e+00 + u * (4.224778e-02 + u * (8.823085e-03 + u * 5.543194e-03));
        gain_db = 1.220000000e-01 + u * (1.357882e-01 + u * (3.594939e-02 + u * 1.319052e-02));
        idd = 3.908000000e-06 + u * (2.221400e-11 + u * (-1.539031e-10 + u * 2.601883e-10));
      end
      else if (vc < 0.0500) begin
        u = vc - (-0.2000);
        gm = 2.671825556e-08 * exp(u * (6.533607e-01 + u * (-6.498047e-02 + u * 4.252806e-02)));
        q = 2.842400000e+00 + u * (4.769867e-02 + u * (1.298048e-02 + u * 4.099346e-03));
        gain_db = 1.584000000e-01 + u * (1.562362e-01 + u * (4.584228e-02 + u * 4.852288e-03));
        idd = 3.908000000e-06 + u * (-5.952234e-12 + u * (4.123813e-11 + u * -6.971678e-11));
      end
      else if (vc < 0.3000) begin
        u = vc - (0.0500);
        gm = 3.135238840e-08 * exp(u * (6.288444e-01 + u * (-3.308443e-02 + u * 3.841813e-02)));
        q = 2.855200000e+00 + u * (5.495754e-02 + u * (1.605499e-02 + u * 3.659420e-03));
        gain_db = 2.004000000e-01 + u * (1.800671e-01 + u * (4.948149e-02 + u * 5.800330e-03));
        idd = 3.908000000e-06 + u * (1.594936e-12 + u * (-1.104945e-11 + u * 1.867883e-11));
      end
      else if (vc < 0.5500) begin
        u = vc - (0.3000);
        gm = 3.663609905e-08 * exp(u * (6.195056e-01 + u * (-4.270826e-03 + u * 3.427668e-02)));
        q = 2.870000000e+00 + u * (6.367118e-02 + u * (1.879956e-02 + u * -5.937028e-03));
        gain_db = 2.486000000e-01 + u * (2.058954e-01 + u * (5.383174e-02 + u * -2.453610e-03));
        idd = 3.908000000e-06 + u * (-4.275085e-13 + u * (2.959674e-12 + u * -4.998561e-12));
      end
      else if (vc < 0.8000) begin
        u = vc - (0.5500);
        gm = 4.278463838e-08 * exp(u * (6.237971e-01 + u * (2.143668e-02 + u * 3.733985e-02)));
        q = 2.887000000e+00 + u * (7.195776e-02 + u * (1.434679e-02 + u * 8.886916e-04));
        gain_db = 3.034000000e-01 + u * (2.323512e-01 + u * (5.199154e-02 + u * 1.041411e-02));
        idd = 3.908000000e-06 + u * (1.150985e-13 + u * (-7.892465e-13 + u * 1.315411e-12));
      end
      else if (vc < 1.0500) begin
        u = vc - (0.8000);
        gm = 5.010153387e-08 * exp(u * (6.415167e-01 + u * (4.944157e-02 + u * 5.676939e-02)));
        q = 2.905900000e+00 + u * (7.929778e-02 + u * (1.501330e-02 + u * -1.041774e-02));
        gain_db = 3.649000000e-01 + u * (2.602996e-01 + u * (5.980212e-02 + u * -3.920282e-02));
        idd = 3.908000000e-06 + u * (-3.288527e-14 + u * (1.973116e-13 + u * -2.630822e-13));
      end
      else begin
        u = vc - (1.0500);
        gm = 5.905137980e-08 * exp(u * (6.768817e-01 + u * (9.201861e-02 + u * 5.676939e-02)));
        q = 2.926500000e+00 + u * (8.485111e-02 + u * (7.200000e-03 + u * -1.041774e-02));
        gain_db = 4.331000000e-01 + u * (2.828502e-01 + u * (3.040000e-02 + u * -3.920282e-02));
        idd = 3.908000000e-06 + u * (1.644264e-14 + u * (0.000000e+00 + u * -2.630822e-13));
      end
    end
    else if (corner == 1) begin // ss_hot
      if (vc < -1.2000) begin
        u = vc - (-1.4500);
        gm = 2.204445950e-09 * exp(u * (2.677502e+00 + u * (-2.455800e+00 + u * 1.317459e+00)));
        q = 2.771500000e+00 + u * (5.202540e-02 + u * (-1.015241e-02 + u * 1.460322e-02));
        gain_db = -1.122000000e-02 + u * (1.432350e-01 + u * (-2.837001e-02 + u * 5.852002e-02));
        idd = 1.979000000e-06 + u * (-1.040482e-08 + u * (3.442891e-08 + u * -3.523854e-08));
      end
      else if (vc < -0.9500) begin
        u = vc - (-1.2000);
        gm = 3.769527000e-09 * exp(u * (1.696626e+00 + u * (-1.467705e+00 + u * 1.317459e+00)));
        q = 2.784100000e+00 + u * (4.968730e-02 + u * (8.000000e-04 + u * 1.460322e-02));
        gain_db = 2.373000000e-02 + u * (1.400225e-01 + u * (1.552000e-02 + u * 5.852002e-02));
        idd = 1.978000000e-06 + u * (2.024088e-10 + u * (8.000000e-09 + u * -3.523854e-08));
      end
      else if (vc < -0.7000) begin
        u = vc - (-0.9500);
        gm = 5.365339605e-09 * exp(u * (1.209797e+00 + u * (-4.796111e-01 + u * 2.039125e-01)));
        q = 2.796800000e+00 + u * (5.282540e-02 + u * (1.175241e-02 + u * 1.658391e-02));
        gain_db = 6.062000000e-02 + u * (1.587550e-01 + u * (5.941001e-02 + u * 2.419990e-02));
        idd = 1.978000000e-06 + u * (-2.404818e-09 + u * (-1.842891e-08 + u * 4.819271e-08));
      end
      else if (vc < -0.4500) begin
        u = vc - (-0.7000);
        gm = 7.068294852e-09 * exp(u * (1.008225e+00 + u * (-3.266767e-01 + u * 2.044702e-01)));
        q = 2.811000000e+00 + u * (6.181109e-02 + u * (2.419035e-02 + u * -4.138861e-03));
        gain_db = 1.044000000e-01 + u * (1.929975e-01 + u * (7.755994e-02 + u * 6.600369e-03));
        idd = 1.977000000e-06 + u * (-2.583138e-09 + u * (1.771562e-08 + u * -2.953229e-08));
      end
      else if (vc < -0.2000) begin
        u = vc - (-0.4500);
        gm = 8.939261648e-09 * exp(u * (8.832245e-01 + u * (-1.733240e-01 + u * 9.550023e-02)));
        q = 2.827900000e+00 + u * (7.313023e-02 + u * (2.108620e-02 + u * 2.557153e-02));
        gain_db = 1.576000000e-01 + u * (2.330150e-01 + u * (8.251022e-02 + u * 2.491862e-02));
        idd = 1.977000000e-06 + u * (7.373700e-10 + u * (-4.433592e-09 + u * 5.936449e-09));
      end
      else if (vc < 0.0500) begin
        u = vc - (-0.2000);
        gm = 1.104434533e-08 * exp(u * (8.144688e-01 + u * (-1.016989e-01 + u * 7.027954e-02)));
        q = 2.847900000e+00 + u * (8.846799e-02 + u * (4.026485e-02 + u * -1.494728e-02));
        gain_db = 2.214000000e-01 + u * (2.789424e-01 + u * (1.011992e-01 + u * 1.532514e-02));
        idd = 1.977000000e-06 + u * (-3.663419e-10 + u * (1.874460e-11 + u * 5.786492e-09));
      end
      else if (vc < 0.3000) begin
        u = vc - (0.0500);
        gm = 1.346747740e-08 * exp(u * (7.767968e-01 + u * (-4.898920e-02 + u * 7.033478e-02)));
        q = 2.872300000e+00 + u * (1.057978e-01 + u * (2.905439e-02 + u * 2.141757e-02));
        gain_db = 2.977000000e-01 + u * (3.324154e-01 + u * (1.126930e-01 + u * 9.780811e-03));
        idd = 1.977000000e-06 + u * (7.279977e-10 + u * (4.358614e-09 + u * -2.908242e-08));
      end
      else if (vc < 0.5500) begin
        u = vc - (0.3000);
        gm = 1.632200252e-08 * exp(u * (7.654899e-01 + u * (3.761880e-03 + u * 6.250686e-02)));
        q = 2.900900000e+00 + u * (1.243408e-01 + u * (4.511757e-02 + u * -6.723012e-03));
        gain_db = 3.880000000e-01 + u * (3.905959e-01 + u * (1.200286e-01 + u * 2.235161e-02));
        idd = 1.977000000e-06 + u * (-2.545649e-09 + u * (-1.745320e-08 + u * 4.654318e-08));
      end
      else if (vc < 0.8000) begin
        u = vc - (0.5500);
        gm = 1.978844768e-08 * exp(u * (7.790909e-01 + u * (5.064203e-02 + u * 1.012091e-01)));
        q = 2.934700000e+00 + u * (1.456390e-01 + u * (4.007531e-02 + u * 1.187448e-02));
        gain_db = 4.935000000e-01 + u * (4.548011e-01 + u * (1.367924e-01 + u * -1.598727e-02));
        idd = 1.976000000e-06 + u * (-2.545402e-09 + u * (1.745419e-08 + u * -2.909031e-08));
      end
      else if (vc < 1.0500) begin
        u = vc - (0.8000);
        gm = 2.415804775e-08 * exp(u * (8.233886e-01 + u * (1.265489e-01 + u * 1.245281e-01)));
        q = 2.973800000e+00 + u * (1.679031e-01 + u * (4.898117e-02 + u * -1.175749e-01));
        gain_db = 6.155000000e-01 + u * (5.201997e-01 + u * (1.248019e-01 + u * -2.656025e-01));
        idd = 1.976000000e-06 + u * (7.272578e-10 + u * (-4.363547e-09 + u * 5.818062e-09));
      end
      else begin
        u = vc - (1.0500);
        gm = 2.997368356e-08 * exp(u * (9.100121e-01 + u * (2.199449e-01 + u * 1.245281e-01)));
        q = 3.017000000e+00 + u * (1.703484e-01 + u * (-3.920000e-02 + u * -1.175749e-01));
        gain_db = 7.492000000e-01 + u * (5.328002e-01 + u * (-7.440000e-02 + u * -2.656025e-01));
        idd = 1.976000000e-06 + u * (-3.636289e-10 + u * (0.000000e+00 + u * 5.818062e-09));
      end
    end
    else if (corner == 2) begin // ff_cold
      if (vc < -1.2000) begin
        u = vc - (-1.4500);
        gm = 2.695560343e-08 * exp(u * (8.373013e-01 + u * (-2.545698e-01 + u * 8.213373e-02)));
        q = 2.823000000e+00 + u * (7.234426e-03 + u * (3.859344e-02 + u * -3.332459e-02));
        gain_db = 3.183000000e-02 + u * (4.937601e-02 + u * (3.346395e-02 + u * -1.635193e-02));
        idd = 7.483000000e-06 + u * (1.951412e-10 + u * (-1.170847e-09 + u * 1.561130e-09));
      end
      else if (vc < -0.9500) begin
        u = vc - (-1.2000);
        gm = 3.274955075e-08 * exp(u * (7.254165e-01 + u * (-1.929695e-01 + u * 8.213373e-02)));
        q = 2.826700000e+00 + u * (2.028279e-02 + u * (1.360000e-02 + u * -3.332459e-02));
        gain_db = 4.601000000e-02 + u * (6.304200e-02 + u * (2.120000e-02 + u * -1.635193e-02));
        idd = 7.483000000e-06 + u * (-9.757060e-11 + u * (0.000000e+00 + u * 1.561130e-09));
      end
      else if (vc < -0.7000) begin
        u = vc - (-0.9500);
        gm = 3.884060071e-08 * exp(u * (6.443318e-01 + u * (-1.313692e-01 + u * 5.251870e-02)));
        q = 2.832100000e+00 + u * (2.083443e-02 + u * (-1.139344e-02 + u * 4.502296e-02));
        gain_db = 6.284000000e-02 + u * (7.057601e-02 + u * (8.936050e-03 + u * 2.863966e-02));
        idd = 7.483000000e-06 + u * (1.951412e-10 + u * (1.170847e-09 + u * -7.805648e-09));
      end
      else if (vc < -0.4500) begin
        u = vc - (-0.7000);
        gm = 4.529329887e-08 * exp(u * (5.884945e-01 + u * (-9.198014e-02 + u * 3.579813e-02)));
        q = 2.837300000e+00 + u * (2.357951e-02 + u * (2.237378e-02 + u * -4.436726e-02));
        gain_db = 8.149000000e-02 + u * (8.041397e-02 + u * (3.041580e-02 + u * -2.524673e-02));
        idd = 7.483000000e-06 + u * (-6.829942e-10 + u * (-4.683389e-09 + u * 2.966146e-08));
      end
      else if (vc < -0.2000) begin
        u = vc - (-0.4500);
        gm = 5.220056409e-08 * exp(u * (5.492166e-01 + u * (-6.513155e-02 + u * 3.227343e-02)));
        q = 2.843900000e+00 + u * (2.644754e-02 + u * (-1.090166e-02 + u * 4.924606e-02));
        gain_db = 1.031000000e-01 + u * (9.088811e-02 + u * (1.148075e-02 + u * 2.946724e-02));
        idd = 7.483000000e-06 + u * (2.536836e-09 + u * (1.756271e-08 + u * -4.684020e-08));
      end
      else if (vc < 0.0500) begin
        u = vc - (-0.2000);
        gm = 5.967009607e-08 * exp(u * (5.227021e-01 + u * (-4.092647e-02 + u * 2.497291e-02)));
        q = 2.850600000e+00 + u * (3.023034e-02 + u * (2.603288e-02 + u * -5.021699e-02));
        gain_db = 1.270000000e-01 + u * (1.021536e-01 + u * (3.358118e-02 + u * -2.798222e-02));
        idd = 7.484000000e-06 + u * (2.535652e-09 + u * (-1.756744e-08 + u * 2.969935e-08));
      end
      else if (vc < 0.3000) begin
        u = vc - (0.0500);
        gm = 6.785267441e-08 * exp(u * (5.069212e-01 + u * (-2.219679e-02 + u * 2.196353e-02)));
        q = 2.859000000e+00 + u * (3.383110e-02 + u * (-1.162986e-02 + u * 4.922191e-02));
        gain_db = 1.542000000e-01 + u * (1.136975e-01 + u * (1.259452e-02 + u * 3.766165e-02));
        idd = 7.484000000e-06 + u * (-6.794426e-10 + u * (4.707066e-09 + u * -7.957183e-09));
      end
      else if (vc < 0.5500) begin
        u = vc - (0.3000);
        gm = 7.693993031e-08 * exp(u * (4.999410e-01 + u * (-5.724148e-03 + u * 2.196012e-02)));
        q = 2.867500000e+00 + u * (3.724527e-02 + u * (2.528657e-02 + u * -4.427065e-02));
        gain_db = 1.840000000e-01 + u * (1.270563e-01 + u * (4.084075e-02 + u * -3.306439e-02));
        idd = 7.484000000e-06 + u * (1.821186e-10 + u * (-1.260821e-09 + u * 2.129387e-09));
      end
      else if (vc < 0.8000) begin
        u = vc - (0.5500);
        gm = 8.718180139e-08 * exp(u * (5.011964e-01 + u * (1.074594e-02 + u * 2.397988e-02)));
        q = 2.877700000e+00 + u * (4.158781e-02 + u * (-7.916419e-03 + u * 3.826070e-02));
        gain_db = 2.178000000e-01 + u * (1.412771e-01 + u * (1.604247e-02 + u * 3.699589e-02));
        idd = 7.484000000e-06 + u * (-4.903194e-11 + u * (3.362190e-10 + u * -5.603650e-10));
      end
      else if (vc < 1.0500) begin
        u = vc - (0.8000);
        gm = 9.892292671e-08 * exp(u * (5.110656e-01 + u * (2.873085e-02 + u * 2.711899e-02)));
        q = 2.888200000e+00 + u * (4.480348e-02 + u * (2.077910e-02 + u * -1.917214e-02));
        gain_db = 2.547000000e-01 + u * (1.562351e-01 + u * (4.378938e-02 + u * -1.891918e-02));
        idd = 7.484000000e-06 + u * (1.400913e-11 + u * (-8.405475e-11 + u * 1.120730e-10));
      end
      else begin
        u = vc - (1.0500);
        gm = 1.126546398e-07 * exp(u * (5.305159e-01 + u * (4.907010e-02 + u * 2.711899e-02)));
        q = 2.900400000e+00 + u * (5.159826e-02 + u * (6.400000e-03 + u * -1.917214e-02));
        gain_db = 2.962000000e-01 + u * (1.745824e-01 + u * (2.960000e-02 + u * -1.891918e-02));
        idd = 7.484000000e-06 + u * (-7.004563e-12 + u * (0.000000e+00 + u * 1.120730e-10));
      end
    end
    else if (corner == 3) begin // sf
      if (vc < -1.2000) begin
        u = vc - (-1.4500);
        gm = 4.383006833e-09 * exp(u * (3.004286e+00 + u * (-2.651267e+00 + u * 1.360232e+00)));
        q = 2.789900000e+00 + u * (1.925355e-02 + u * (2.007871e-02 + u * -1.717161e-02));
        gain_db = -4.143000000e-03 + u * (7.594469e-02 + u * (-1.298411e-02 + u * 3.125348e-02));
        idd = 4.235000000e-06 + u * (5.228758e-11 + u * (-3.137255e-10 + u * 4.183007e-10));
      end
      else if (vc < -0.9500) begin
        u = vc - (-1.2000);
        gm = 8.039411999e-09 * exp(u * (1.933696e+00 + u * (-1.631093e+00 + u * 1.360232e+00)));
        q = 2.795700000e+00 + u * (2.607323e-02 + u * (7.200000e-03 + u * -1.717161e-02));
        gain_db = 1.452000000e-02 + u * (7.531266e-02 + u * (1.045600e-02 + u * 3.125348e-02));
        idd = 4.235000000e-06 + u * (-2.614379e-11 + u * (0.000000e+00 + u * 4.183007e-10));
      end
      else if (vc < -0.7000) begin
        u = vc - (-0.9500);
        gm = 1.202623245e-08 * exp(u * (1.373193e+00 + u * (-6.109189e-01 + u * 2.999916e-01)));
        q = 2.802400000e+00 + u * (2.645355e-02 + u * (-5.678708e-03 + u * 4.745805e-02));
        gain_db = 3.449000000e-02 + u * (8.640069e-02 + u * (3.389611e-02 + u * 2.568459e-02));
        idd = 4.235000000e-06 + u * (5.228758e-11 + u * (3.137255e-10 + u * -2.091503e-09));
      end
      else if (vc < -0.4500) begin
        u = vc - (-0.7000);
        gm = 1.639364139e-08 * exp(u * (1.123982e+00 + u * (-3.859252e-01 + u * 2.325134e-01)));
        q = 2.809400000e+00 + u * (3.251258e-02 + u * (2.991483e-02 + u * -2.546059e-02));
        gain_db = 5.861000000e-02 + u * (1.081646e-01 + u * (5.315955e-02 + u * 4.888168e-03));
        idd = 4.235000000e-06 + u * (-1.830065e-10 + u * (-1.254902e-09 + u * 7.947712e-09));
      end
      else if (vc < -0.2000) begin
        u = vc - (-0.4500);
        gm = 2.127221544e-08 * exp(u * (9.746158e-01 + u * (-2.115401e-01 + u * 1.194388e-01)));
        q = 2.819000000e+00 + u * (4.269613e-02 + u * (1.081939e-02 + u * 9.584320e-03));
        gain_db = 8.905000000e-02 + u * (1.356609e-01 + u * (5.682568e-02 + u * 1.172274e-02));
        idd = 4.235000000e-06 + u * (6.797386e-10 + u * (4.705882e-09 + u * -2.969935e-08));
      end
      else if (vc < 0.0500) begin
        u = vc - (-0.2000);
        gm = 2.683483121e-08 * exp(u * (8.912405e-01 + u * (-1.219611e-01 + u * 9.520643e-02)));
        q = 2.830500000e+00 + u * (4.990289e-02 + u * (1.800763e-02 + u * 1.272331e-02));
        gain_db = 1.267000000e-01 + u * (1.662718e-01 + u * (6.561773e-02 + u * 2.118086e-02));
        idd = 4.235000000e-06 + u * (-2.535948e-09 + u * (-1.756863e-08 + u * 4.684967e-08));
      end
      else if (vc < 0.3000) begin
        u = vc - (0.0500);
        gm = 3.332726685e-08 * exp(u * (8.481112e-01 + u * (-5.055624e-02 + u * 7.734228e-02)));
        q = 2.844300000e+00 + u * (6.129232e-02 + u * (2.755011e-02 + u * -9.277566e-03));
        gain_db = 1.727000000e-01 + u * (2.030520e-01 + u * (8.150338e-02 + u * -3.646193e-03));
        idd = 4.234000000e-06 + u * (-2.535948e-09 + u * (1.756863e-08 + u * -2.969935e-08));
      end
      else if (vc < 0.5500) begin
        u = vc - (0.3000);
        gm = 4.111826390e-08 * exp(u * (8.373348e-01 + u * (7.450471e-03 + u * 8.057399e-02)));
        q = 2.861200000e+00 + u * (7.332783e-02 + u * (2.059193e-02 + u * 4.358695e-02));
        gain_db = 2.285000000e-01 + u * (2.431201e-01 + u * (7.876874e-02 + u * 1.022039e-01));
        idd = 4.234000000e-06 + u * (6.797386e-10 + u * (-4.705882e-09 + u * 7.947712e-09));
      end
      else if (vc < 0.8000) begin
        u = vc - (0.5500);
        gm = 5.078041343e-08 * exp(u * (8.561676e-01 + u * (6.788096e-02 + u * 1.168171e-01)));
        q = 2.881500000e+00 + u * (9.179635e-02 + u * (5.328215e-02 + u * -4.347025e-02));
        gain_db = 2.958000000e-01 + u * (3.016677e-01 + u * (1.554217e-01 + u * -8.516945e-02));
        idd = 4.234000000e-06 + u * (-1.830065e-10 + u * (1.254902e-09 + u * -2.091503e-09));
      end
      else if (vc < 1.0500) begin
        u = vc - (0.8000);
        gm = 6.328323566e-08 * exp(u * (9.120113e-01 + u * (1.554938e-01 + u * 1.342829e-01)));
        q = 2.907100000e+00 + u * (1.102868e-01 + u * (2.067946e-02 + u * -4.250595e-02));
        gain_db = 3.796000000e-01 + u * (3.634092e-01 + u * (9.154458e-02 + u * -1.071261e-01));
        idd = 4.234000000e-06 + u * (5.228758e-11 + u * (-3.137255e-10 + u * 4.183007e-10));
      end
      else begin
        u = vc - (1.0500);
        gm = 8.043422885e-08 * exp(u * (1.014936e+00 + u * (2.562059e-01 + u * 1.342829e-01)));
        q = 2.935300000e+00 + u * (1.126566e-01 + u * (-1.120000e-02 + u * -4.250595e-02));
        gain_db = 4.745000000e-01 + u * (3.890954e-01 + u * (1.120000e-02 + u * -1.071261e-01));
        idd = 4.234000000e-06 + u * (-2.614379e-11 + u * (0.000000e+00 + u * 4.183007e-10));
      end
    end
    else begin // fs
      if (vc < -1.2000) begin
        u = vc - (-1.4500);
        gm = 1.216438518e-08 * exp(u * (7.952693e-01 + u * (-2.349593e-01 + u * 7.686535e-02)));
        q = 2.799100000e+00 + u * (2.277005e-02 + u * (9.379702e-03 + u * 1.360398e-03));
        gain_db = 5.598000000e-02 + u * (9.044057e-02 + u * (2.287660e-02 + u * 7.044536e-03));
        idd = 3.578000000e-06 + u * (-4.765799e-09 + u * (4.594796e-09 + u * -6.126395e-09));
      end
      else if (vc < -0.9500) begin
        u = vc - (-1.2000);
        gm = 1.464129283e-08 * exp(u * (6.922018e-01 + u * (-1.773103e-01 + u * 7.686535e-02)));
        q = 2.805400000e+00 + u * (2.771498e-02 + u * (1.040000e-02 + u * 1.360398e-03));
        gain_db = 8.013000000e-02 + u * (1.031997e-01 + u * (2.816000e-02 + u * 7.044536e-03));
        idd = 3.577000000e-06 + u * (-3.617100e-09 + u * (0.000000e+00 + u * -6.126395e-09));
      end
      else if (vc < -0.7000) begin
        u = vc - (-0.9500);
        gm = 1.723626164e-08 * exp(u * (6.179589e-01 + u * (-1.196613e-01 + u * 4.623558e-02)));
        q = 2.813000000e+00 + u * (3.317005e-02 + u * (1.142030e-02 + u * -6.801990e-03));
        gain_db = 1.078000000e-01 + u * (1.186006e-01 + u * (3.344340e-02 + u * -8.982678e-03));
        idd = 3.576000000e-06 + u * (-4.765799e-09 + u * (-4.594796e-09 + u * 3.063197e-08));
      end
      else if (vc < -0.4500) begin
        u = vc - (-0.7000);
        gm = 1.998033885e-08 * exp(u * (5.667975e-01 + u * (-8.498463e-02 + u * 3.386011e-02)));
        q = 2.821900000e+00 + u * (3.760483e-02 + u * (6.318806e-03 + u * -6.152440e-03));
        gain_db = 1.394000000e-01 + u * (1.336380e-01 + u * (2.670639e-02 + u * 1.366175e-03));
        idd = 3.575000000e-06 + u * (-1.319702e-09 + u * (1.837918e-08 + u * -5.240150e-08));
      end
      else if (vc < -0.2000) begin
        u = vc - (-0.4500);
        gm = 2.291211065e-08 * exp(u * (5.306539e-01 + u * (-5.958954e-02 + u * 2.735723e-02)));
        q = 2.831600000e+00 + u * (3.961065e-02 + u * (1.704477e-03 + u * 3.141175e-02));
        gain_db = 1.745000000e-01 + u * (1.472474e-01 + u * (2.773102e-02 + u * 2.271798e-02));
        idd = 3.575000000e-06 + u * (-1.955391e-09 + u * (-2.092194e-08 + u * 5.097401e-08));
      end
      else if (vc < 0.0500) begin
        u = vc - (-0.2000);
        gm = 2.607643956e-08 * exp(u * (5.059886e-01 + u * (-3.907162e-02 + u * 2.099469e-02)));
        q = 2.842100000e+00 + u * (4.635259e-02 + u * (2.526329e-02 + u * -3.629455e-02));
        gain_db = 2.134000000e-01 + u * (1.653725e-01 + u * (4.476951e-02 + u * -2.183808e-02));
        idd = 3.574000000e-06 + u * (-2.858733e-09 + u * (1.730857e-08 + u * -2.349455e-08));
      end
      else if (vc < 0.3000) begin
        u = vc - (0.0500);
        gm = 2.953025785e-08 * exp(u * (4.903893e-01 + u * (-2.332560e-02 + u * 2.205330e-02)));
        q = 2.854700000e+00 + u * (5.217900e-02 + u * (-1.957627e-03 + u * 1.776647e-02));
        gain_db = 2.572000000e-01 + u * (1.836626e-01 + u * (2.839095e-02 + u * 1.343435e-02));
        idd = 3.574000000e-06 + u * (1.390324e-09 + u * (-3.123443e-10 + u * -2.099580e-08));
      end
      else if (vc < 0.5500) begin
        u = vc - (0.3000);
        gm = 3.334472163e-08 * exp(u * (4.828615e-01 + u * (-6.785627e-03 + u * 1.872109e-02)));
        q = 2.867900000e+00 + u * (5.453140e-02 + u * (1.136722e-02 + u * 1.002869e-02));
        gain_db = 3.051000000e-01 + u * (2.003770e-01 + u * (3.846671e-02 + u * 1.290067e-02));
        idd = 3.574000000e-06 + u * (-2.702561e-09 + u * (-1.605919e-08 + u * 4.347775e-08));
      end
      else if (vc < 0.8000) begin
        u = vc - (0.5500);
        gm = 3.761802331e-08 * exp(u * (4.829789e-01 + u * (7.255191e-03 + u * 1.653122e-02)));
        q = 2.882400000e+00 + u * (6.209539e-02 + u * (1.888874e-02 + u * -1.948123e-02));
        gain_db = 3.578000000e-01 + u * (2.220293e-01 + u * (4.814221e-02 + u * -1.383702e-02));
        idd = 3.573000000e-06 + u * (-2.580080e-09 + u * (1.654912e-08 + u * -2.491520e-08));
      end
      else if (vc < 1.0500) begin
        u = vc - (0.8000);
        gm = 4.247602300e-08 * exp(u * (4.897061e-01 + u * (1.965361e-02 + u * 2.644615e-02)));
        q = 2.898800000e+00 + u * (6.788703e-02 + u * (4.277815e-03 + u * 3.896247e-03));
        gain_db = 4.161000000e-01 + u * (2.435059e-01 + u * (3.776445e-02 + u * -2.352597e-03));
        idd = 3.573000000e-06 + u * (1.022880e-09 + u * (-2.137280e-09 + u * -7.816961e-09));
      end
      else begin
        u = vc - (1.0500);
        gm = 4.808680653e-08 * exp(u * (5.044916e-01 + u * (3.948822e-02 + u * 2.644615e-02)));
        q = 2.916100000e+00 + u * (7.075648e-02 + u * (7.200000e-03 + u * 3.896247e-03));
        gain_db = 4.793000000e-01 + u * (2.619470e-01 + u * (3.600000e-02 + u * -2.352597e-03));
        idd = 3.573000000e-06 + u * (-1.511440e-09 + u * (-8.000000e-09 + u * -7.816961e-09));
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
