* ==============================================================================
* carrier_burst.sp   2.45 GHz carrier in bursts every 0.5 us
* ==============================================================================
* Each 0.5 us cycle is silent for 0.44 us, then carries 60 periods of
* 2.45 GHz with 0.2 V peaks, about -10.5 dBm available from 50 ohm at the
* fundamental. The corners of the piecewise-linear sine (eight per period)
* force the simulator's step inside a burst, and it takes long steps in the
* silence between bursts. The harmonics of the eight-corner sine are about
* 34 dB down and do not reach the fundamental that the bench measures.

.subckt carrier_burst out vss
Vburst  out vss  PWL(0 0 4.400000000e-07 0 4.400510204e-07 0.141421
+       4.401020408e-07 0.200000 4.401530612e-07 0.141421 4.402040816e-07 0.000000
+       4.402551020e-07 -0.141421 4.403061224e-07 -0.200000 4.403571429e-07 -0.141421
+       4.404081633e-07 0.000000 4.404591837e-07 0.141421 4.405102041e-07 0.200000
+       4.405612245e-07 0.141421 4.406122449e-07 0.000000 4.406632653e-07 -0.141421
+       4.407142857e-07 -0.200000 4.407653061e-07 -0.141421 4.408163265e-07 0.000000
+       4.408673469e-07 0.141421 4.409183673e-07 0.200000 4.409693878e-07 0.141421
+       4.410204082e-07 0.000000 4.410714286e-07 -0.141421 4.411224490e-07 -0.200000
+       4.411734694e-07 -0.141421 4.412244898e-07 0.000000 4.412755102e-07 0.141421
+       4.413265306e-07 0.200000 4.413775510e-07 0.141421 4.414285714e-07 0.000000
+       4.414795918e-07 -0.141421 4.415306122e-07 -0.200000 4.415816327e-07 -0.141421
+       4.416326531e-07 0.000000 4.416836735e-07 0.141421 4.417346939e-07 0.200000
+       4.417857143e-07 0.141421 4.418367347e-07 0.000000 4.418877551e-07 -0.141421
+       4.419387755e-07 -0.200000 4.419897959e-07 -0.141421 4.420408163e-07 0.000000
+       4.420918367e-07 0.141421 4.421428571e-07 0.200000 4.421938776e-07 0.141421
+       4.422448980e-07 0.000000 4.422959184e-07 -0.141421 4.423469388e-07 -0.200000
+       4.423979592e-07 -0.141421 4.424489796e-07 0.000000 4.425000000e-07 0.141421
+       4.425510204e-07 0.200000 4.426020408e-07 0.141421 4.426530612e-07 0.000000
+       4.427040816e-07 -0.141421 4.427551020e-07 -0.200000 4.428061224e-07 -0.141421
+       4.428571429e-07 0.000000 4.429081633e-07 0.141421 4.429591837e-07 0.200000
+       4.430102041e-07 0.141421 4.430612245e-07 0.000000 4.431122449e-07 -0.141421
+       4.431632653e-07 -0.200000 4.432142857e-07 -0.141421 4.432653061e-07 0.000000
+       4.433163265e-07 0.141421 4.433673469e-07 0.200000 4.434183673e-07 0.141421
+       4.434693878e-07 0.000000 4.435204082e-07 -0.141421 4.435714286e-07 -0.200000
+       4.436224490e-07 -0.141421 4.436734694e-07 0.000000 4.437244898e-07 0.141421
+       4.437755102e-07 0.200000 4.438265306e-07 0.141421 4.438775510e-07 0.000000
+       4.439285714e-07 -0.141421 4.439795918e-07 -0.200000 4.440306122e-07 -0.141421
+       4.440816327e-07 0.000000 4.441326531e-07 0.141421 4.441836735e-07 0.200000
+       4.442346939e-07 0.141421 4.442857143e-07 0.000000 4.443367347e-07 -0.141421
+       4.443877551e-07 -0.200000 4.444387755e-07 -0.141421 4.444897959e-07 0.000000
+       4.445408163e-07 0.141421 4.445918367e-07 0.200000 4.446428571e-07 0.141421
+       4.446938776e-07 0.000000 4.447448980e-07 -0.141421 4.447959184e-07 -0.200000
+       4.448469388e-07 -0.141421 4.448979592e-07 0.000000 4.449489796e-07 0.141421
+       4.450000000e-07 0.200000 4.450510204e-07 0.141421 4.451020408e-07 0.000000
+       4.451530612e-07 -0.141421 4.452040816e-07 -0.200000 4.452551020e-07 -0.141421
+       4.453061224e-07 0.000000 4.453571429e-07 0.141421 4.454081633e-07 0.200000
+       4.454591837e-07 0.141421 4.455102041e-07 0.000000 4.455612245e-07 -0.141421
+       4.456122449e-07 -0.200000 4.456632653e-07 -0.141421 4.457142857e-07 0.000000
+       4.457653061e-07 0.141421 4.458163265e-07 0.200000 4.458673469e-07 0.141421
+       4.459183673e-07 0.000000 4.459693878e-07 -0.141421 4.460204082e-07 -0.200000
+       4.460714286e-07 -0.141421 4.461224490e-07 0.000000 4.461734694e-07 0.141421
+       4.462244898e-07 0.200000 4.462755102e-07 0.141421 4.463265306e-07 0.000000
+       4.463775510e-07 -0.141421 4.464285714e-07 -0.200000 4.464795918e-07 -0.141421
+       4.465306122e-07 0.000000 4.465816327e-07 0.141421 4.466326531e-07 0.200000
+       4.466836735e-07 0.141421 4.467346939e-07 0.000000 4.467857143e-07 -0.141421
+       4.468367347e-07 -0.200000 4.468877551e-07 -0.141421 4.469387755e-07 0.000000
+       4.469897959e-07 0.141421 4.470408163e-07 0.200000 4.470918367e-07 0.141421
+       4.471428571e-07 0.000000 4.471938776e-07 -0.141421 4.472448980e-07 -0.200000
+       4.472959184e-07 -0.141421 4.473469388e-07 0.000000 4.473979592e-07 0.141421
+       4.474489796e-07 0.200000 4.475000000e-07 0.141421 4.475510204e-07 0.000000
+       4.476020408e-07 -0.141421 4.476530612e-07 -0.200000 4.477040816e-07 -0.141421
+       4.477551020e-07 0.000000 4.478061224e-07 0.141421 4.478571429e-07 0.200000
+       4.479081633e-07 0.141421 4.479591837e-07 0.000000 4.480102041e-07 -0.141421
+       4.480612245e-07 -0.200000 4.481122449e-07 -0.141421 4.481632653e-07 0.000000
+       4.482142857e-07 0.141421 4.482653061e-07 0.200000 4.483163265e-07 0.141421
+       4.483673469e-07 0.000000 4.484183673e-07 -0.141421 4.484693878e-07 -0.200000
+       4.485204082e-07 -0.141421 4.485714286e-07 0.000000 4.486224490e-07 0.141421
+       4.486734694e-07 0.200000 4.487244898e-07 0.141421 4.487755102e-07 0.000000
+       4.488265306e-07 -0.141421 4.488775510e-07 -0.200000 4.489285714e-07 -0.141421
+       4.489795918e-07 0.000000 4.490306122e-07 0.141421 4.490816327e-07 0.200000
+       4.491326531e-07 0.141421 4.491836735e-07 0.000000 4.492346939e-07 -0.141421
+       4.492857143e-07 -0.200000 4.493367347e-07 -0.141421 4.493877551e-07 0.000000
+       4.494387755e-07 0.141421 4.494897959e-07 0.200000 4.495408163e-07 0.141421
+       4.495918367e-07 0.000000 4.496428571e-07 -0.141421 4.496938776e-07 -0.200000
+       4.497448980e-07 -0.141421 4.497959184e-07 0.000000 4.498469388e-07 0.141421
+       4.498979592e-07 0.200000 4.499489796e-07 0.141421 4.500000000e-07 0.000000
+       4.500510204e-07 -0.141421 4.501020408e-07 -0.200000 4.501530612e-07 -0.141421
+       4.502040816e-07 0.000000 4.502551020e-07 0.141421 4.503061224e-07 0.200000
+       4.503571429e-07 0.141421 4.504081633e-07 0.000000 4.504591837e-07 -0.141421
+       4.505102041e-07 -0.200000 4.505612245e-07 -0.141421 4.506122449e-07 0.000000
+       4.506632653e-07 0.141421 4.507142857e-07 0.200000 4.507653061e-07 0.141421
+       4.508163265e-07 0.000000 4.508673469e-07 -0.141421 4.509183673e-07 -0.200000
+       4.509693878e-07 -0.141421 4.510204082e-07 0.000000 4.510714286e-07 0.141421
+       4.511224490e-07 0.200000 4.511734694e-07 0.141421 4.512244898e-07 0.000000
+       4.512755102e-07 -0.141421 4.513265306e-07 -0.200000 4.513775510e-07 -0.141421
+       4.514285714e-07 0.000000 4.514795918e-07 0.141421 4.515306122e-07 0.200000
+       4.515816327e-07 0.141421 4.516326531e-07 0.000000 4.516836735e-07 -0.141421
+       4.517346939e-07 -0.200000 4.517857143e-07 -0.141421 4.518367347e-07 0.000000
+       4.518877551e-07 0.141421 4.519387755e-07 0.200000 4.519897959e-07 0.141421
+       4.520408163e-07 0.000000 4.520918367e-07 -0.141421 4.521428571e-07 -0.200000
+       4.521938776e-07 -0.141421 4.522448980e-07 0.000000 4.522959184e-07 0.141421
+       4.523469388e-07 0.200000 4.523979592e-07 0.141421 4.524489796e-07 0.000000
+       4.525000000e-07 -0.141421 4.525510204e-07 -0.200000 4.526020408e-07 -0.141421
+       4.526530612e-07 0.000000 4.527040816e-07 0.141421 4.527551020e-07 0.200000
+       4.528061224e-07 0.141421 4.528571429e-07 0.000000 4.529081633e-07 -0.141421
+       4.529591837e-07 -0.200000 4.530102041e-07 -0.141421 4.530612245e-07 0.000000
+       4.531122449e-07 0.141421 4.531632653e-07 0.200000 4.532142857e-07 0.141421
+       4.532653061e-07 0.000000 4.533163265e-07 -0.141421 4.533673469e-07 -0.200000
+       4.534183673e-07 -0.141421 4.534693878e-07 0.000000 4.535204082e-07 0.141421
+       4.535714286e-07 0.200000 4.536224490e-07 0.141421 4.536734694e-07 0.000000
+       4.537244898e-07 -0.141421 4.537755102e-07 -0.200000 4.538265306e-07 -0.141421
+       4.538775510e-07 0.000000 4.539285714e-07 0.141421 4.539795918e-07 0.200000
+       4.540306122e-07 0.141421 4.540816327e-07 0.000000 4.541326531e-07 -0.141421
+       4.541836735e-07 -0.200000 4.542346939e-07 -0.141421 4.542857143e-07 0.000000
+       4.543367347e-07 0.141421 4.543877551e-07 0.200000 4.544387755e-07 0.141421
+       4.544897959e-07 0.000000 4.545408163e-07 -0.141421 4.545918367e-07 -0.200000
+       4.546428571e-07 -0.141421 4.546938776e-07 0.000000 4.547448980e-07 0.141421
+       4.547959184e-07 0.200000 4.548469388e-07 0.141421 4.548979592e-07 0.000000
+       4.549489796e-07 -0.141421 4.550000000e-07 -0.200000 4.550510204e-07 -0.141421
+       4.551020408e-07 0.000000 4.551530612e-07 0.141421 4.552040816e-07 0.200000
+       4.552551020e-07 0.141421 4.553061224e-07 0.000000 4.553571429e-07 -0.141421
+       4.554081633e-07 -0.200000 4.554591837e-07 -0.141421 4.555102041e-07 0.000000
+       4.555612245e-07 0.141421 4.556122449e-07 0.200000 4.556632653e-07 0.141421
+       4.557142857e-07 0.000000 4.557653061e-07 -0.141421 4.558163265e-07 -0.200000
+       4.558673469e-07 -0.141421 4.559183673e-07 0.000000 4.559693878e-07 0.141421
+       4.560204082e-07 0.200000 4.560714286e-07 0.141421 4.561224490e-07 0.000000
+       4.561734694e-07 -0.141421 4.562244898e-07 -0.200000 4.562755102e-07 -0.141421
+       4.563265306e-07 0.000000 4.563775510e-07 0.141421 4.564285714e-07 0.200000
+       4.564795918e-07 0.141421 4.565306122e-07 0.000000 4.565816327e-07 -0.141421
+       4.566326531e-07 -0.200000 4.566836735e-07 -0.141421 4.567346939e-07 0.000000
+       4.567857143e-07 0.141421 4.568367347e-07 0.200000 4.568877551e-07 0.141421
+       4.569387755e-07 0.000000 4.569897959e-07 -0.141421 4.570408163e-07 -0.200000
+       4.570918367e-07 -0.141421 4.571428571e-07 0.000000 4.571938776e-07 0.141421
+       4.572448980e-07 0.200000 4.572959184e-07 0.141421 4.573469388e-07 0.000000
+       4.573979592e-07 -0.141421 4.574489796e-07 -0.200000 4.575000000e-07 -0.141421
+       4.575510204e-07 0.000000 4.576020408e-07 0.141421 4.576530612e-07 0.200000
+       4.577040816e-07 0.141421 4.577551020e-07 0.000000 4.578061224e-07 -0.141421
+       4.578571429e-07 -0.200000 4.579081633e-07 -0.141421 4.579591837e-07 0.000000
+       4.580102041e-07 0.141421 4.580612245e-07 0.200000 4.581122449e-07 0.141421
+       4.581632653e-07 0.000000 4.582142857e-07 -0.141421 4.582653061e-07 -0.200000
+       4.583163265e-07 -0.141421 4.583673469e-07 0.000000 4.584183673e-07 0.141421
+       4.584693878e-07 0.200000 4.585204082e-07 0.141421 4.585714286e-07 0.000000
+       4.586224490e-07 -0.141421 4.586734694e-07 -0.200000 4.587244898e-07 -0.141421
+       4.587755102e-07 0.000000 4.588265306e-07 0.141421 4.588775510e-07 0.200000
+       4.589285714e-07 0.141421 4.589795918e-07 0.000000 4.590306122e-07 -0.141421
+       4.590816327e-07 -0.200000 4.591326531e-07 -0.141421 4.591836735e-07 0.000000
+       4.592346939e-07 0.141421 4.592857143e-07 0.200000 4.593367347e-07 0.141421
+       4.593877551e-07 0.000000 4.594387755e-07 -0.141421 4.594897959e-07 -0.200000
+       4.595408163e-07 -0.141421 4.595918367e-07 0.000000 4.596428571e-07 0.141421
+       4.596938776e-07 0.200000 4.597448980e-07 0.141421 4.597959184e-07 0.000000
+       4.598469388e-07 -0.141421 4.598979592e-07 -0.200000 4.599489796e-07 -0.141421
+       4.600000000e-07 0.000000 4.600510204e-07 0.141421 4.601020408e-07 0.200000
+       4.601530612e-07 0.141421 4.602040816e-07 0.000000 4.602551020e-07 -0.141421
+       4.603061224e-07 -0.200000 4.603571429e-07 -0.141421 4.604081633e-07 0.000000
+       4.604591837e-07 0.141421 4.605102041e-07 0.200000 4.605612245e-07 0.141421
+       4.606122449e-07 0.000000 4.606632653e-07 -0.141421 4.607142857e-07 -0.200000
+       4.607653061e-07 -0.141421 4.608163265e-07 0.000000 4.608673469e-07 0.141421
+       4.609183673e-07 0.200000 4.609693878e-07 0.141421 4.610204082e-07 0.000000
+       4.610714286e-07 -0.141421 4.611224490e-07 -0.200000 4.611734694e-07 -0.141421
+       4.612244898e-07 0.000000 4.612755102e-07 0.141421 4.613265306e-07 0.200000
+       4.613775510e-07 0.141421 4.614285714e-07 0.000000 4.614795918e-07 -0.141421
+       4.615306122e-07 -0.200000 4.615816327e-07 -0.141421 4.616326531e-07 0.000000
+       4.616836735e-07 0.141421 4.617346939e-07 0.200000 4.617857143e-07 0.141421
+       4.618367347e-07 0.000000 4.618877551e-07 -0.141421 4.619387755e-07 -0.200000
+       4.619897959e-07 -0.141421 4.620408163e-07 0.000000 4.620918367e-07 0.141421
+       4.621428571e-07 0.200000 4.621938776e-07 0.141421 4.622448980e-07 0.000000
+       4.622959184e-07 -0.141421 4.623469388e-07 -0.200000 4.623979592e-07 -0.141421
+       4.624489796e-07 0.000000 4.625000000e-07 0.141421 4.625510204e-07 0.200000
+       4.626020408e-07 0.141421 4.626530612e-07 0.000000 4.627040816e-07 -0.141421
+       4.627551020e-07 -0.200000 4.628061224e-07 -0.141421 4.628571429e-07 0.000000
+       4.629081633e-07 0.141421 4.629591837e-07 0.200000 4.630102041e-07 0.141421
+       4.630612245e-07 0.000000 4.631122449e-07 -0.141421 4.631632653e-07 -0.200000
+       4.632142857e-07 -0.141421 4.632653061e-07 0.000000 4.633163265e-07 0.141421
+       4.633673469e-07 0.200000 4.634183673e-07 0.141421 4.634693878e-07 0.000000
+       4.635204082e-07 -0.141421 4.635714286e-07 -0.200000 4.636224490e-07 -0.141421
+       4.636734694e-07 0.000000 4.637244898e-07 0.141421 4.637755102e-07 0.200000
+       4.638265306e-07 0.141421 4.638775510e-07 0.000000 4.639285714e-07 -0.141421
+       4.639795918e-07 -0.200000 4.640306122e-07 -0.141421 4.640816327e-07 0.000000
+       4.641326531e-07 0.141421 4.641836735e-07 0.200000 4.642346939e-07 0.141421
+       4.642857143e-07 0.000000 4.643367347e-07 -0.141421 4.643877551e-07 -0.200000
+       4.644387755e-07 -0.141421 4.644897959e-07 0.000000 5.000000000e-07 0) r=0
.ends carrier_burst
