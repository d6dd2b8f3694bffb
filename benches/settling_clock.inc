* Clock of the settling bench, written by python3 -m hipsi.clock; do not edit
vclk clk_s 0 pwl(
+ 0.000000000e+00 0
+ 5.086263021e-07 0
+ 5.136263021e-07 {vdd}
+ 1.017252604e-06 {vdd}
+ 1.022252604e-06 0
+ 1.525878906e-06 0
+ 1.530878906e-06 {vdd}
+ 2.034505208e-06 {vdd}
+ 2.039505208e-06 0
+ 2.543131510e-06 0
+ 2.548131510e-06 {vdd}
+ 3.051757813e-06 {vdd}
+ 3.056757813e-06 0
+ 3.560384115e-06 0
+ 3.565384115e-06 {vdd}
+ 4.069010417e-06 {vdd}
+ 4.074010417e-06 0
+ 4.577636719e-06 0
+ 4.582636719e-06 {vdd}
+ 5.086263021e-06 {vdd}
+ 5.091263021e-06 0
+ 5.594889323e-06 0
+ 5.599889323e-06 {vdd}
+ 6.103515625e-06 {vdd}
+ 6.108515625e-06 0
+ 6.612141927e-06 0
+ 6.617141927e-06 {vdd}
+ 7.120768229e-06 {vdd}
+ 7.125768229e-06 0
+ 7.629394531e-06 0
+ 7.634394531e-06 {vdd}
+ 8.138020833e-06 {vdd}
+ 8.143020833e-06 0
+ 8.646647135e-06 0
+ 8.651647135e-06 {vdd}
+ 9.155273437e-06 {vdd}
+ 9.160273438e-06 0
+ 9.663899740e-06 0
+ 9.668899740e-06 {vdd}
+ 1.017252604e-05 {vdd}
+ 1.017752604e-05 0
+ 1.068115234e-05 0
+ 1.068615234e-05 {vdd}
+ 1.118977865e-05 {vdd}
+ 1.119477865e-05 0
+ 1.169840495e-05 0
+ 1.170340495e-05 {vdd}
+ 1.220703125e-05 {vdd}
+ 1.221203125e-05 0
+ 1.271565755e-05 0
+ 1.272065755e-05 {vdd}
+ 1.322428385e-05 {vdd}
+ 1.322928385e-05 0
+ 1.373291016e-05 0
+ 1.373791016e-05 {vdd}
+ 1.424153646e-05 {vdd}
+ 1.424653646e-05 0
+ 1.475016276e-05 0
+ 1.475516276e-05 {vdd}
+ 1.525878906e-05 {vdd}
+ 1.526378906e-05 0
+ 1.576741536e-05 0
+ 1.577241536e-05 {vdd}
+ 1.627604167e-05 {vdd}
+ 1.628104167e-05 0
+ 1.678466797e-05 0
+ 1.678966797e-05 {vdd}
+ 1.729329427e-05 {vdd}
+ 1.729829427e-05 0
+ 1.780192057e-05 0
+ 1.780692057e-05 {vdd}
+ 1.831054687e-05 {vdd}
+ 1.831554688e-05 0
+ 1.881917318e-05 0
+ 1.882417318e-05 {vdd}
+ 1.932779948e-05 {vdd}
+ 1.933279948e-05 0
+ 1.983642578e-05 0
+ 1.984142578e-05 {vdd}
+ 2.034505208e-05 {vdd}
+ 2.035005208e-05 0
+ 2.085367839e-05 0
+ 2.085867839e-05 {vdd}
+ 2.136230469e-05 {vdd}
+ 2.136730469e-05 0
+ 2.187093099e-05 0
+ 2.187593099e-05 {vdd}
+ 2.237955729e-05 {vdd}
+ 2.238455729e-05 0
+ 2.288818359e-05 0
+ 2.289318359e-05 {vdd}
+ 2.339680990e-05 {vdd}
+ 2.340180990e-05 0
+ 2.390543620e-05 0
+ 2.391043620e-05 {vdd}
+ 2.441406250e-05 {vdd}
+ 2.441906250e-05 0
+ 2.492268880e-05 0
+ 2.492768880e-05 {vdd}
+ 2.543131510e-05 {vdd}
+ 2.543631510e-05 0
+ 2.593994141e-05 0
+ 2.594494141e-05 {vdd}
+ 2.644856771e-05 {vdd}
+ 2.645356771e-05 0
+ 2.695719401e-05 0
+ 2.696219401e-05 {vdd}
+ 2.746582031e-05 {vdd}
+ 2.747082031e-05 0
+ 2.797444661e-05 0
+ 2.797944661e-05 {vdd}
+ 2.848307292e-05 {vdd}
+ 2.848807292e-05 0
+ 2.899169922e-05 0
+ 2.899669922e-05 {vdd}
+ 2.950032552e-05 {vdd}
+ 2.950532552e-05 0
+ 3.000895182e-05 0
+ 3.001395182e-05 {vdd}
+ 3.051757812e-05 {vdd}
+ 3.052257812e-05 0
+ 3.102620443e-05 0
+ 3.103120443e-05 {vdd}
+ 3.153483073e-05 {vdd}
+ 3.153983073e-05 0
+ 3.204345703e-05 0
+ 3.204845703e-05 {vdd}
+ 3.255208333e-05 {vdd}
+ 3.255708333e-05 0
+ 3.306070964e-05 0
+ 3.306570964e-05 {vdd}
+ 3.356933594e-05 {vdd}
+ 3.357433594e-05 0
+ 3.407796224e-05 0
+ 3.408296224e-05 {vdd}
+ 3.458658854e-05 {vdd}
+ 3.459158854e-05 0
+ 3.509521484e-05 0
+ 3.510021484e-05 {vdd}
+ 3.560384115e-05 {vdd}
+ 3.560884115e-05 0
+ 3.611246745e-05 0
+ 3.611746745e-05 {vdd}
+ 3.662109375e-05 {vdd}
+ 3.662609375e-05 0
+ 3.712972005e-05 0
+ 3.713472005e-05 {vdd}
+ 3.763834635e-05 {vdd}
+ 3.764334635e-05 0
+ 3.814697266e-05 0
+ 3.815197266e-05 {vdd}
+ 3.865559896e-05 {vdd}
+ 3.866059896e-05 0
+ 3.916422526e-05 0
+ 3.916922526e-05 {vdd}
+ 3.967285156e-05 {vdd}
+ 3.967785156e-05 0
+ 4.018147786e-05 0
+ 4.018647786e-05 {vdd}
+ 4.069010417e-05 {vdd}
+ 4.069510417e-05 0
+ 4.119873047e-05 0
+ 4.120373047e-05 {vdd}
+ 4.170735677e-05 {vdd}
+ 4.171235677e-05 0
+ 4.221598307e-05 0
+ 4.222098307e-05 {vdd}
+ 4.272460938e-05 {vdd}
+ 4.272960938e-05 0
+ 4.323323568e-05 0
+ 4.323823568e-05 {vdd}
+ 4.374186198e-05 {vdd}
+ 4.374686198e-05 0
+ 4.425048828e-05 0
+ 4.425548828e-05 {vdd}
+ 4.475911458e-05 {vdd}
+ 4.476411458e-05 0
+ 4.526774089e-05 0
+ 4.527274089e-05 {vdd}
+ 4.577636719e-05 {vdd}
+ 4.578136719e-05 0
+ 4.628499349e-05 0
+ 4.628999349e-05 {vdd}
+ 4.679361979e-05 {vdd}
+ 4.679861979e-05 0
+ 4.730224609e-05 0
+ 4.730724609e-05 {vdd}
+ 4.781087240e-05 {vdd}
+ 4.781587240e-05 0
+ 4.831949870e-05 0
+ 4.832449870e-05 {vdd}
+ 4.882812500e-05 {vdd}
+ 4.883312500e-05 0
+ 4.933675130e-05 0
+ 4.934175130e-05 {vdd}
+ 4.984537760e-05 {vdd}
+ 4.985037760e-05 0
+ 5.035400391e-05 0
+ 5.035900391e-05 {vdd}
+ 5.086263021e-05 {vdd}
+ 5.086763021e-05 0
+ 5.137125651e-05 0
+ 5.137625651e-05 {vdd}
+ 5.187988281e-05 {vdd}
+ 5.188488281e-05 0
+ 5.238850911e-05 0
+ 5.239350911e-05 {vdd}
+ 5.289713542e-05 {vdd}
+ 5.290213542e-05 0
+ 5.340576172e-05 0
+ 5.341076172e-05 {vdd}
+ 5.391438802e-05 {vdd}
+ 5.391938802e-05 0
+ 5.442301432e-05 0
+ 5.442801432e-05 {vdd}
+ 5.493164063e-05 {vdd}
+ 5.493664063e-05 0
+ 5.544026693e-05 0
+ 5.544526693e-05 {vdd}
+ 5.594889323e-05 {vdd}
+ 5.595389323e-05 0
+ 5.645751953e-05 0
+ 5.646251953e-05 {vdd}
+ 5.696614583e-05 {vdd}
+ 5.697114583e-05 0
+ 5.747477214e-05 0
+ 5.747977214e-05 {vdd}
+ 5.798339844e-05 {vdd}
+ 5.798839844e-05 0
+ 5.849202474e-05 0
+ 5.849702474e-05 {vdd}
+ 5.900065104e-05 {vdd}
+ 5.900565104e-05 0
+ 5.950927734e-05 0
+ 5.951427734e-05 {vdd}
+ 6.001790365e-05 {vdd}
+ 6.002290365e-05 0
+ 6.052652995e-05 0
+ 6.053152995e-05 {vdd}
+ 6.103515625e-05 {vdd}
+ 6.104015625e-05 0
+ 6.154378255e-05 0
+ 6.154878255e-05 {vdd}
+ 6.205240885e-05 {vdd}
+ 6.205740885e-05 0
+ 6.256103516e-05 0
+ 6.256603516e-05 {vdd}
+ 6.306966146e-05 {vdd}
+ 6.307466146e-05 0
+ 6.357828776e-05 0
+ 6.358328776e-05 {vdd}
+ 6.408691406e-05 {vdd}
+ 6.409191406e-05 0
+ 6.459554036e-05 0
+ 6.460054036e-05 {vdd}
+ 6.510416667e-05 {vdd}
+ 6.510916667e-05 0
+ 6.561279297e-05 0
+ 6.561779297e-05 {vdd}
+ 6.612141927e-05 {vdd}
+ 6.612641927e-05 0
+ 6.663004557e-05 0
+ 6.663504557e-05 {vdd}
+ 6.713867188e-05 {vdd}
+ 6.714367188e-05 0
+ 6.764729818e-05 0
+ 6.765229818e-05 {vdd}
+ 6.815592448e-05 {vdd}
+ 6.816092448e-05 0
+ 6.866455078e-05 0
+ 6.866955078e-05 {vdd}
+ 6.917317708e-05 {vdd}
+ 6.917817708e-05 0
+ 6.968180339e-05 0
+ 6.968680339e-05 {vdd}
+ 7.019042969e-05 {vdd}
+ 7.019542969e-05 0
+ 7.069905599e-05 0
+ 7.070405599e-05 {vdd}
+ 7.120768229e-05 {vdd}
+ 7.121268229e-05 0
+ 7.171630859e-05 0
+ 7.172130859e-05 {vdd}
+ 7.222493490e-05 {vdd}
+ 7.222993490e-05 0
+ 7.273356120e-05 0
+ 7.273856120e-05 {vdd}
+ 7.324218750e-05 {vdd}
+ 7.324718750e-05 0
+ 7.375081380e-05 0
+ 7.375581380e-05 {vdd}
+ 7.425944010e-05 {vdd}
+ 7.426444010e-05 0
+ 7.476806641e-05 0
+ 7.477306641e-05 {vdd}
+ 7.527669271e-05 {vdd}
+ 7.528169271e-05 0
+ 7.578531901e-05 0
+ 7.579031901e-05 {vdd}
+ 7.629394531e-05 {vdd}
+ 7.629894531e-05 0
+ 7.680257161e-05 0
+ 7.680757161e-05 {vdd}
+ 7.731119792e-05 {vdd}
+ 7.731619792e-05 0
+ 7.781982422e-05 0
+ 7.782482422e-05 {vdd}
+ 7.832845052e-05 {vdd}
+ 7.833345052e-05 0
+ 7.883707682e-05 0
+ 7.884207682e-05 {vdd}
+ 7.934570313e-05 {vdd}
+ 7.935070313e-05 0
+ 7.985432943e-05 0
+ 7.985932943e-05 {vdd}
+ 8.036295573e-05 {vdd}
+ 8.036795573e-05 0
+ 8.087158203e-05 0
+ 8.087658203e-05 {vdd}
+ 8.138020833e-05 {vdd}
+ 8.138520833e-05 0
+ 8.188883464e-05 0
+ 8.189383464e-05 {vdd}
+ 8.239746094e-05 {vdd}
+ 8.240246094e-05 0
+ 8.290608724e-05 0
+ 8.291108724e-05 {vdd}
+ 8.341471354e-05 {vdd}
+ 8.341971354e-05 0
+ 8.392333984e-05 0
+ 8.392833984e-05 {vdd}
+ 8.443196615e-05 {vdd}
+ 8.443696615e-05 0
+ 8.494059245e-05 0
+ 8.494559245e-05 {vdd}
+ 8.544921875e-05 {vdd}
+ 8.545421875e-05 0
+ 8.595784505e-05 0
+ 8.596284505e-05 {vdd}
+ 8.646647135e-05 {vdd}
+ 8.647147135e-05 0
+ 8.697509766e-05 0
+ 8.698009766e-05 {vdd}
+ 8.748372396e-05 {vdd}
+ 8.748872396e-05 0
+ 8.799235026e-05 0
+ 8.799735026e-05 {vdd}
+ 8.850097656e-05 {vdd}
+ 8.850597656e-05 0
+ 8.900960286e-05 0
+ 8.901460286e-05 {vdd}
+ 8.951822917e-05 {vdd}
+ 8.952322917e-05 0
+ 9.002685547e-05 0
+ 9.003185547e-05 {vdd}
+ 9.053548177e-05 {vdd}
+ 9.054048177e-05 0
+ 9.104410807e-05 0
+ 9.104910807e-05 {vdd}
+ 9.155273437e-05 {vdd}
+ 9.155773437e-05 0
+ 9.206136068e-05 0
+ 9.206636068e-05 {vdd}
+ 9.256998698e-05 {vdd}
+ 9.257498698e-05 0
+ 9.307861328e-05 0
+ 9.308361328e-05 {vdd}
+ 9.358723958e-05 {vdd}
+ 9.359223958e-05 0
+ 9.409586589e-05 0
+ 9.410086589e-05 {vdd}
+ 9.460449219e-05 {vdd}
+ 9.460949219e-05 0
+ 9.511311849e-05 0
+ 9.511811849e-05 {vdd}
+ 9.562174479e-05 {vdd}
+ 9.562674479e-05 0
+ 9.613037109e-05 0
+ 9.613537109e-05 {vdd}
+ 9.663899740e-05 {vdd}
+ 9.664399740e-05 0
+ 9.714762370e-05 0
+ 9.715262370e-05 {vdd}
+ 9.765625000e-05 {vdd}
+ 9.766125000e-05 0
+ 9.816487630e-05 0
+ 9.816987630e-05 {vdd}
+ 9.867350260e-05 {vdd}
+ 9.867850260e-05 0
+ 9.918212891e-05 0
+ 9.918712891e-05 {vdd}
+ 9.969075521e-05 {vdd}
+ 9.969575521e-05 0
+ 1.001993815e-04 0
+ 1.002043815e-04 {vdd}
+ 1.007080078e-04 {vdd}
+ 1.007130078e-04 0
+ 1.012166341e-04 0
+ 1.012216341e-04 {vdd}
+ 1.017252604e-04 {vdd}
+ 1.017302604e-04 0
+ 1.022338867e-04 0
+ 1.022388867e-04 {vdd}
+ 1.027425130e-04 {vdd}
+ 1.027475130e-04 0
+ 1.032511393e-04 0
+ 1.032561393e-04 {vdd}
+ 1.037597656e-04 {vdd}
+ 1.037647656e-04 0
+ 1.042683919e-04 0
+ 1.042733919e-04 {vdd}
+ 1.047770182e-04 {vdd}
+ 1.047820182e-04 0
+ 1.052856445e-04 0
+ 1.052906445e-04 {vdd}
+ 1.057942708e-04 {vdd}
+ 1.057992708e-04 0
+ 1.063028971e-04 0
+ 1.063078971e-04 {vdd}
+ 1.068115234e-04 {vdd}
+ 1.068165234e-04 0
+ 1.073201497e-04 0
+ 1.073251497e-04 {vdd}
+ 1.078287760e-04 {vdd}
+ 1.078337760e-04 0
+ 1.083374023e-04 0
+ 1.083424023e-04 {vdd}
+ 1.088460286e-04 {vdd}
+ 1.088510286e-04 0
+ 1.093546549e-04 0
+ 1.093596549e-04 {vdd}
+ 1.098632812e-04 {vdd}
+ 1.098682812e-04 0
+ 1.103719076e-04 0
+ 1.103769076e-04 {vdd}
+ 1.108805339e-04 {vdd}
+ 1.108855339e-04 0
+ 1.113891602e-04 0
+ 1.113941602e-04 {vdd}
+ 1.118977865e-04 {vdd}
+ 1.119027865e-04 0
+ 1.124064128e-04 0
+ 1.124114128e-04 {vdd}
+ 1.129150391e-04 {vdd}
+ 1.129200391e-04 0
+ 1.134236654e-04 0
+ 1.134286654e-04 {vdd}
+ 1.139322917e-04 {vdd}
+ 1.139372917e-04 0
+ 1.144409180e-04 0
+ 1.144459180e-04 {vdd}
+ 1.149495443e-04 {vdd}
+ 1.149545443e-04 0
+ 1.154581706e-04 0
+ 1.154631706e-04 {vdd}
+ 1.159667969e-04 {vdd}
+ 1.159717969e-04 0
+ 1.164754232e-04 0
+ 1.164804232e-04 {vdd}
+ 1.169840495e-04 {vdd}
+ 1.169890495e-04 0
+ 1.174926758e-04 0
+ 1.174976758e-04 {vdd}
+ 1.180013021e-04 {vdd}
+ 1.180063021e-04 0
+ 1.185099284e-04 0
+ 1.185149284e-04 {vdd}
+ 1.190185547e-04 {vdd}
+ 1.190235547e-04 0
+ 1.195271810e-04 0
+ 1.195321810e-04 {vdd}
+ 1.200358073e-04 {vdd}
+ 1.200408073e-04 0
+ 1.205444336e-04 0
+ 1.205494336e-04 {vdd}
+ 1.210530599e-04 {vdd}
+ 1.210580599e-04 0
+ 1.215616862e-04 0
+ 1.215666862e-04 {vdd}
+ 1.220703125e-04 {vdd}
+ 1.220753125e-04 0
+ 1.225789388e-04 0
+ 1.225839388e-04 {vdd}
+ 1.230875651e-04 {vdd}
+ 1.230925651e-04 0
+ 1.235961914e-04 0
+ 1.236011914e-04 {vdd}
+ 1.241048177e-04 {vdd}
+ 1.241098177e-04 0
+ 1.246134440e-04 0
+ 1.246184440e-04 {vdd}
+ 1.251220703e-04 {vdd}
+ 1.251270703e-04 0
+ 1.256306966e-04 0
+ 1.256356966e-04 {vdd}
+ 1.261393229e-04 {vdd}
+ 1.261443229e-04 0
+ 1.266479492e-04 0
+ 1.266529492e-04 {vdd}
+ 1.271565755e-04 {vdd}
+ 1.271615755e-04 0
+ 1.276652018e-04 0
+ 1.276702018e-04 {vdd}
+ 1.281738281e-04 {vdd}
+ 1.281788281e-04 0
+ 1.286824544e-04 0
+ 1.286874544e-04 {vdd}
+ 1.291910807e-04 {vdd}
+ 1.291960807e-04 0
+ 1.296997070e-04 0
+ 1.297047070e-04 {vdd}
+ 1.302083333e-04 {vdd}
+ 1.302133333e-04 0
+ 1.307169596e-04 0
+ 1.307219596e-04 {vdd}
+ 1.312255859e-04 {vdd}
+ 1.312305859e-04 0
+ 1.317342122e-04 0
+ 1.317392122e-04 {vdd}
+ 1.322428385e-04 {vdd}
+ 1.322478385e-04 0
+ 1.327514648e-04 0
+ 1.327564648e-04 {vdd}
+ 1.332600911e-04 {vdd}
+ 1.332650911e-04 0
+ 1.337687174e-04 0
+ 1.337737174e-04 {vdd}
+ 1.342773437e-04 {vdd}
+ 1.342823437e-04 0
+ 1.347859701e-04 0
+ 1.347909701e-04 {vdd}
+ 1.352945964e-04 {vdd}
+ 1.352995964e-04 0
+ 1.358032227e-04 0
+ 1.358082227e-04 {vdd}
+ 1.363118490e-04 {vdd}
+ 1.363168490e-04 0
+ 1.368204753e-04 0
+ 1.368254753e-04 {vdd}
+ 1.373291016e-04 {vdd}
+ 1.373341016e-04 0
+ 1.378377279e-04 0
+ 1.378427279e-04 {vdd}
+ 1.383463542e-04 {vdd}
+ 1.383513542e-04 0
+ 1.388549805e-04 0
+ 1.388599805e-04 {vdd}
+ 1.393636068e-04 {vdd}
+ 1.393686068e-04 0
+ 1.398722331e-04 0
+ 1.398772331e-04 {vdd}
+ 1.403808594e-04 {vdd}
+ 1.403858594e-04 0
+ 1.408894857e-04 0
+ 1.408944857e-04 {vdd}
+ 1.413981120e-04 {vdd}
+ 1.414031120e-04 0
+ 1.419067383e-04 0
+ 1.419117383e-04 {vdd}
+ 1.424153646e-04 {vdd}
+ 1.424203646e-04 0
+ 1.429239909e-04 0
+ 1.429289909e-04 {vdd}
+ 1.434326172e-04 {vdd}
+ 1.434376172e-04 0
+ 1.439412435e-04 0
+ 1.439462435e-04 {vdd}
+ 1.444498698e-04 {vdd}
+ 1.444548698e-04 0
+ 1.449584961e-04 0
+ 1.449634961e-04 {vdd}
+ 1.454671224e-04 {vdd}
+ 1.454721224e-04 0
+ 1.459757487e-04 0
+ 1.459807487e-04 {vdd}
+ 1.464843750e-04 {vdd}
+ 1.464893750e-04 0
+ 1.469930013e-04 0
+ 1.469980013e-04 {vdd}
+ 1.475016276e-04 {vdd}
+ 1.475066276e-04 0
+ 1.480102539e-04 0
+ 1.480152539e-04 {vdd}
+ 1.485188802e-04 {vdd}
+ 1.485238802e-04 0
+ 1.490275065e-04 0
+ 1.490325065e-04 {vdd}
+ 1.495361328e-04 {vdd}
+ 1.495411328e-04 0
+ 1.500447591e-04 0
+ 1.500497591e-04 {vdd}
+ 1.505533854e-04 {vdd}
+ 1.505583854e-04 0
+ 1.510620117e-04 0
+ 1.510670117e-04 {vdd}
+ 1.515706380e-04 {vdd}
+ 1.515756380e-04 0
+ 1.520792643e-04 0
+ 1.520842643e-04 {vdd}
+ 1.525878906e-04 {vdd}
+ 1.525928906e-04 0
+ 1.530965169e-04 0
+ 1.531015169e-04 {vdd}
+ 1.536051432e-04 {vdd}
+ 1.536101432e-04 0
+ 1.541137695e-04 0
+ 1.541187695e-04 {vdd}
+ 1.546223958e-04 {vdd}
+ 1.546273958e-04 0
+ 1.551310221e-04 0
+ 1.551360221e-04 {vdd}
+ 1.556396484e-04 {vdd}
+ 1.556446484e-04 0
+ 1.561482747e-04 0
+ 1.561532747e-04 {vdd}
+ 1.566569010e-04 {vdd}
+ 1.566619010e-04 0
+ 1.571655273e-04 0
+ 1.571705273e-04 {vdd}
+ 1.576741536e-04 {vdd}
+ 1.576791536e-04 0
+ 1.581827799e-04 0
+ 1.581877799e-04 {vdd}
+ 1.586914062e-04 {vdd}
+ 1.586964062e-04 0
+ 1.592000326e-04 0
+ 1.592050326e-04 {vdd}
+ 1.597086589e-04 {vdd}
+ 1.597136589e-04 0
+ 1.602172852e-04 0
+ 1.602222852e-04 {vdd}
+ 1.607259115e-04 {vdd}
+ 1.607309115e-04 0
+ 1.612345378e-04 0
+ 1.612395378e-04 {vdd}
+ 1.617431641e-04 {vdd}
+ 1.617481641e-04 0
+ 1.622517904e-04 0
+ 1.622567904e-04 {vdd}
+ 1.627604167e-04 {vdd}
+ 1.627654167e-04 0
+ 1.632690430e-04 0
+ 1.632740430e-04 {vdd}
+ 1.637776693e-04 {vdd}
+ 1.637826693e-04 0
+ 1.642862956e-04 0
+ 1.642912956e-04 {vdd}
+ 1.647949219e-04 {vdd}
+ 1.647999219e-04 0
+ 1.653035482e-04 0
+ 1.653085482e-04 {vdd}
+ 1.658121745e-04 {vdd}
+ 1.658171745e-04 0
+ 1.663208008e-04 0
+ 1.663258008e-04 {vdd}
+ 1.668294271e-04 {vdd}
+ 1.668344271e-04 0
+ 1.673380534e-04 0
+ 1.673430534e-04 {vdd}
+ 1.678466797e-04 {vdd}
+ 1.678516797e-04 0
+ 1.683553060e-04 0
+ 1.683603060e-04 {vdd}
+ 1.688639323e-04 {vdd}
+ 1.688689323e-04 0
+ 1.693725586e-04 0
+ 1.693775586e-04 {vdd}
+ {1.698811849e-04 + 1.525878906e-06 * stretch} {vdd}
+ {1.698861849e-04 + 1.525878906e-06 * stretch} 0
+ {1.703898112e-04 + 3.051757813e-06 * stretch} 0
+ {1.703948112e-04 + 3.051757813e-06 * stretch} {vdd}
+ {1.708984375e-04 + 4.577636719e-06 * stretch} {vdd}
+ {1.709034375e-04 + 4.577636719e-06 * stretch} 0
+ {1.714070638e-04 + 6.103515625e-06 * stretch} 0
+ {1.714120638e-04 + 6.103515625e-06 * stretch} {vdd}
+ {1.719156901e-04 + 7.629394531e-06 * stretch} {vdd}
+ {1.719206901e-04 + 7.629394531e-06 * stretch} 0
+ {1.724243164e-04 + 9.155273438e-06 * stretch} 0
+ {1.724293164e-04 + 9.155273438e-06 * stretch} {vdd}
+ {1.729329427e-04 + 1.068115234e-05 * stretch} {vdd}
+ {1.729379427e-04 + 1.068115234e-05 * stretch} 0
+ {1.734415690e-04 + 1.220703125e-05 * stretch} 0
+ {1.734465690e-04 + 1.220703125e-05 * stretch} {vdd}
+ {1.739501953e-04 + 1.373291016e-05 * stretch} {vdd}
+ {1.739551953e-04 + 1.373291016e-05 * stretch} 0
+ {1.744588216e-04 + 1.525878906e-05 * stretch} 0
+ {1.744638216e-04 + 1.525878906e-05 * stretch} {vdd}
+ {1.749674479e-04 + 1.678466797e-05 * stretch} {vdd}
+ {1.749724479e-04 + 1.678466797e-05 * stretch} 0
+ {1.754760742e-04 + 1.831054688e-05 * stretch} 0
+ {1.754810742e-04 + 1.831054688e-05 * stretch} {vdd}
+ {1.759847005e-04 + 1.983642578e-05 * stretch} {vdd}
+ {1.759897005e-04 + 1.983642578e-05 * stretch} 0
+ {1.764933268e-04 + 2.136230469e-05 * stretch} 0
+ {1.764983268e-04 + 2.136230469e-05 * stretch} {vdd}
+ {1.770019531e-04 + 2.288818359e-05 * stretch} {vdd}
+ {1.770069531e-04 + 2.288818359e-05 * stretch} 0
+ {1.775105794e-04 + 2.441406250e-05 * stretch} 0
+ {1.775155794e-04 + 2.441406250e-05 * stretch} {vdd}
+ {1.780192057e-04 + 2.593994141e-05 * stretch} {vdd}
+ {1.780242057e-04 + 2.593994141e-05 * stretch} 0
+ {1.785278320e-04 + 2.746582031e-05 * stretch} 0
+ {1.785328320e-04 + 2.746582031e-05 * stretch} {vdd}
+ {1.790364583e-04 + 2.899169922e-05 * stretch} {vdd}
+ {1.790414583e-04 + 2.899169922e-05 * stretch} 0
+ {1.795450846e-04 + 3.051757813e-05 * stretch} 0
+ {1.795500846e-04 + 3.051757813e-05 * stretch} {vdd}
+ {1.800537109e-04 + 3.204345703e-05 * stretch} {vdd}
+ {1.800587109e-04 + 3.204345703e-05 * stretch} 0
+ {1.805623372e-04 + 3.356933594e-05 * stretch} 0
+ {1.805673372e-04 + 3.356933594e-05 * stretch} {vdd}
+ {1.810709635e-04 + 3.509521484e-05 * stretch} {vdd}
+ {1.810759635e-04 + 3.509521484e-05 * stretch} 0
+ {1.815795898e-04 + 3.662109375e-05 * stretch} 0
+ {1.815845898e-04 + 3.662109375e-05 * stretch} {vdd}
+ {1.820882161e-04 + 3.814697266e-05 * stretch} {vdd}
+ {1.820932161e-04 + 3.814697266e-05 * stretch} 0
+ {1.825968424e-04 + 3.967285156e-05 * stretch} 0
+ {1.826018424e-04 + 3.967285156e-05 * stretch} {vdd}
+ {1.831054687e-04 + 4.119873047e-05 * stretch} {vdd}
+ {1.831104687e-04 + 4.119873047e-05 * stretch} 0
+ {1.836140951e-04 + 4.272460938e-05 * stretch} 0
+ {1.836190951e-04 + 4.272460938e-05 * stretch} {vdd}
+ {1.841227214e-04 + 4.425048828e-05 * stretch} {vdd}
+ {1.841277214e-04 + 4.425048828e-05 * stretch} 0
+ {1.846313477e-04 + 4.577636719e-05 * stretch} 0
+ {1.846363477e-04 + 4.577636719e-05 * stretch} {vdd}
+ {1.851399740e-04 + 4.730224609e-05 * stretch} {vdd}
+ {1.851449740e-04 + 4.730224609e-05 * stretch} 0
+ {1.856486003e-04 + 4.882812500e-05 * stretch} 0
+ {1.856536003e-04 + 4.882812500e-05 * stretch} {vdd}
+ {1.861572266e-04 + 5.035400391e-05 * stretch} {vdd}
+ {1.861622266e-04 + 5.035400391e-05 * stretch} 0
+ {1.866658529e-04 + 5.187988281e-05 * stretch} 0
+ {1.866708529e-04 + 5.187988281e-05 * stretch} {vdd}
+ {1.871744792e-04 + 5.340576172e-05 * stretch} {vdd}
+ {1.871794792e-04 + 5.340576172e-05 * stretch} 0
+ {1.876831055e-04 + 5.493164063e-05 * stretch} 0
+ {1.876881055e-04 + 5.493164063e-05 * stretch} {vdd}
+ {1.881917318e-04 + 5.645751953e-05 * stretch} {vdd}
+ {1.881967318e-04 + 5.645751953e-05 * stretch} 0
+ {1.887003581e-04 + 5.798339844e-05 * stretch} 0
+ {1.887053581e-04 + 5.798339844e-05 * stretch} {vdd}
+ {1.892089844e-04 + 5.950927734e-05 * stretch} {vdd}
+ {1.892139844e-04 + 5.950927734e-05 * stretch} 0
+ {1.897176107e-04 + 6.103515625e-05 * stretch} 0
+ {1.897226107e-04 + 6.103515625e-05 * stretch} {vdd}
+ {1.902262370e-04 + 6.256103516e-05 * stretch} {vdd}
+ {1.902312370e-04 + 6.256103516e-05 * stretch} 0
+ {1.907348633e-04 + 6.408691406e-05 * stretch} 0
+ {1.907398633e-04 + 6.408691406e-05 * stretch} {vdd}
+ {1.912434896e-04 + 6.561279297e-05 * stretch} {vdd}
+ {1.912484896e-04 + 6.561279297e-05 * stretch} 0
+ {1.917521159e-04 + 6.713867188e-05 * stretch} 0
+ {1.917571159e-04 + 6.713867188e-05 * stretch} {vdd}
+ {1.922607422e-04 + 6.866455078e-05 * stretch} {vdd}
+ {1.922657422e-04 + 6.866455078e-05 * stretch} 0
+ {1.927693685e-04 + 7.019042969e-05 * stretch} 0
+ {1.927743685e-04 + 7.019042969e-05 * stretch} {vdd}
+ {1.932779948e-04 + 7.171630859e-05 * stretch} {vdd}
+ {1.932829948e-04 + 7.171630859e-05 * stretch} 0
+ {1.937866211e-04 + 7.324218750e-05 * stretch} 0
+ {1.937916211e-04 + 7.324218750e-05 * stretch} {vdd}
+ {1.942952474e-04 + 7.476806641e-05 * stretch} {vdd}
+ {1.943002474e-04 + 7.476806641e-05 * stretch} 0
+ {1.948038737e-04 + 7.629394531e-05 * stretch} 0
+ {1.948088737e-04 + 7.629394531e-05 * stretch} {vdd}
+ {1.953125000e-04 + 7.781982422e-05 * stretch} {vdd}
+ {1.953175000e-04 + 7.781982422e-05 * stretch} 0
+ {1.958211263e-04 + 7.934570313e-05 * stretch} 0
+ {1.958261263e-04 + 7.934570313e-05 * stretch} {vdd}
+ {1.963297526e-04 + 8.087158203e-05 * stretch} {vdd}
+ {1.963347526e-04 + 8.087158203e-05 * stretch} 0
+ {1.968383789e-04 + 8.239746094e-05 * stretch} 0
+ {1.968433789e-04 + 8.239746094e-05 * stretch} {vdd}
+ {1.973470052e-04 + 8.392333984e-05 * stretch} {vdd}
+ {1.973520052e-04 + 8.392333984e-05 * stretch} 0
+ {1.978556315e-04 + 8.544921875e-05 * stretch} 0
+ {1.978606315e-04 + 8.544921875e-05 * stretch} {vdd}
+ {1.983642578e-04 + 8.697509766e-05 * stretch} {vdd}
+ {1.983692578e-04 + 8.697509766e-05 * stretch} 0
+ {1.988728841e-04 + 8.850097656e-05 * stretch} 0
+ {1.988778841e-04 + 8.850097656e-05 * stretch} {vdd}
+ {1.993815104e-04 + 9.002685547e-05 * stretch} {vdd}
+ {1.993865104e-04 + 9.002685547e-05 * stretch} 0
+ {1.998901367e-04 + 9.155273438e-05 * stretch} 0
+ {1.998951367e-04 + 9.155273438e-05 * stretch} {vdd}
+ {2.003987630e-04 + 9.307861328e-05 * stretch} {vdd}
+ {2.004037630e-04 + 9.307861328e-05 * stretch} 0
+ {2.009073893e-04 + 9.460449219e-05 * stretch} 0
+ {2.009123893e-04 + 9.460449219e-05 * stretch} {vdd}
+ {2.014160156e-04 + 9.613037109e-05 * stretch} {vdd}
+ {2.014210156e-04 + 9.613037109e-05 * stretch} 0
+ {2.019246419e-04 + 9.765625000e-05 * stretch} 0
+ {2.019296419e-04 + 9.765625000e-05 * stretch} {vdd}
+ {2.024332682e-04 + 9.765625000e-05 * stretch} {vdd}
+ {2.024382682e-04 + 9.765625000e-05 * stretch} 0
+ {2.029418945e-04 + 9.765625000e-05 * stretch} 0
+ {2.029468945e-04 + 9.765625000e-05 * stretch} {vdd}
+ {2.034505208e-04 + 9.765625000e-05 * stretch} {vdd}
+ {2.034555208e-04 + 9.765625000e-05 * stretch} 0
+ {2.039591471e-04 + 9.765625000e-05 * stretch} 0
+ {2.039641471e-04 + 9.765625000e-05 * stretch} {vdd}
+ {2.044677734e-04 + 9.765625000e-05 * stretch} {vdd}
+ {2.044727734e-04 + 9.765625000e-05 * stretch} 0
+ {2.049763997e-04 + 9.765625000e-05 * stretch} 0
+ {2.049813997e-04 + 9.765625000e-05 * stretch} {vdd}
+ {2.054850260e-04 + 9.765625000e-05 * stretch} {vdd}
+ {2.054900260e-04 + 9.765625000e-05 * stretch} 0
+ {2.059936523e-04 + 9.765625000e-05 * stretch} 0
+ {2.059986523e-04 + 9.765625000e-05 * stretch} {vdd}
+ {2.065022786e-04 + 9.765625000e-05 * stretch} {vdd}
+ {2.065072786e-04 + 9.765625000e-05 * stretch} 0
+ {2.070109049e-04 + 9.765625000e-05 * stretch} 0
+ {2.070159049e-04 + 9.765625000e-05 * stretch} {vdd}
+ {2.075195312e-04 + 9.765625000e-05 * stretch} {vdd}
+ {2.075245312e-04 + 9.765625000e-05 * stretch} 0
+ {2.080281576e-04 + 9.765625000e-05 * stretch} 0
+ {2.080331576e-04 + 9.765625000e-05 * stretch} {vdd}
+ {2.085367839e-04 + 9.765625000e-05 * stretch} {vdd}
+ {2.085417839e-04 + 9.765625000e-05 * stretch} 0
+ {2.090454102e-04 + 9.765625000e-05 * stretch} 0
+ {2.090504102e-04 + 9.765625000e-05 * stretch} {vdd}
+ {2.095540365e-04 + 9.765625000e-05 * stretch} {vdd}
+ {2.095590365e-04 + 9.765625000e-05 * stretch} 0 )
