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
+ 1.698811849e-04 {vdd}
+ 1.698861849e-04 0
+ 1.703898112e-04 0
+ 1.703948112e-04 {vdd}
+ 1.708984375e-04 {vdd}
+ 1.709034375e-04 0
+ 1.714070638e-04 0
+ 1.714120638e-04 {vdd}
+ 1.719156901e-04 {vdd}
+ 1.719206901e-04 0
+ 1.724243164e-04 0
+ 1.724293164e-04 {vdd}
+ 1.729329427e-04 {vdd}
+ 1.729379427e-04 0
+ 1.734415690e-04 0
+ 1.734465690e-04 {vdd}
+ 1.739501953e-04 {vdd}
+ 1.739551953e-04 0
+ 1.744588216e-04 0
+ 1.744638216e-04 {vdd}
+ 1.749674479e-04 {vdd}
+ 1.749724479e-04 0
+ 1.754760742e-04 0
+ 1.754810742e-04 {vdd}
+ 1.759847005e-04 {vdd}
+ 1.759897005e-04 0
+ 1.764933268e-04 0
+ 1.764983268e-04 {vdd}
+ 1.770019531e-04 {vdd}
+ 1.770069531e-04 0
+ 1.775105794e-04 0
+ 1.775155794e-04 {vdd}
+ 1.780192057e-04 {vdd}
+ 1.780242057e-04 0
+ 1.785278320e-04 0
+ 1.785328320e-04 {vdd}
+ 1.790364583e-04 {vdd}
+ 1.790414583e-04 0
+ 1.795450846e-04 0
+ 1.795500846e-04 {vdd}
+ 1.800537109e-04 {vdd}
+ 1.800587109e-04 0
+ 1.805623372e-04 0
+ 1.805673372e-04 {vdd}
+ 1.810709635e-04 {vdd}
+ 1.810759635e-04 0
+ 1.815795898e-04 0
+ 1.815845898e-04 {vdd}
+ 1.820882161e-04 {vdd}
+ 1.820932161e-04 0
+ 1.825968424e-04 0
+ 1.826018424e-04 {vdd}
+ 1.831054687e-04 {vdd}
+ 1.831104687e-04 0
+ 1.836140951e-04 0
+ 1.836190951e-04 {vdd}
+ 1.841227214e-04 {vdd}
+ 1.841277214e-04 0
+ 1.846313477e-04 0
+ 1.846363477e-04 {vdd}
+ 1.851399740e-04 {vdd}
+ 1.851449740e-04 0
+ 1.856486003e-04 0
+ 1.856536003e-04 {vdd}
+ 1.861572266e-04 {vdd}
+ 1.861622266e-04 0
+ 1.866658529e-04 0
+ 1.866708529e-04 {vdd}
+ 1.871744792e-04 {vdd}
+ 1.871794792e-04 0
+ 1.876831055e-04 0
+ 1.876881055e-04 {vdd}
+ 1.881917318e-04 {vdd}
+ 1.881967318e-04 0
+ 1.887003581e-04 0
+ 1.887053581e-04 {vdd}
+ 1.892089844e-04 {vdd}
+ 1.892139844e-04 0
+ 1.897176107e-04 0
+ 1.897226107e-04 {vdd}
+ 1.902262370e-04 {vdd}
+ 1.902312370e-04 0
+ 1.907348633e-04 0
+ 1.907398633e-04 {vdd}
+ 1.912434896e-04 {vdd}
+ 1.912484896e-04 0
+ 1.917521159e-04 0
+ 1.917571159e-04 {vdd}
+ 1.922607422e-04 {vdd}
+ 1.922657422e-04 0
+ 1.927693685e-04 0
+ 1.927743685e-04 {vdd}
+ 1.932779948e-04 {vdd}
+ 1.932829948e-04 0
+ 1.937866211e-04 0
+ 1.937916211e-04 {vdd}
+ 1.942952474e-04 {vdd}
+ 1.943002474e-04 0
+ 1.948038737e-04 0
+ 1.948088737e-04 {vdd}
+ 1.953125000e-04 {vdd}
+ 1.953175000e-04 0
+ 1.958211263e-04 0
+ 1.958261263e-04 {vdd}
+ 1.963297526e-04 {vdd}
+ 1.963347526e-04 0
+ 1.968383789e-04 0
+ 1.968433789e-04 {vdd}
+ 1.973470052e-04 {vdd}
+ 1.973520052e-04 0
+ 1.978556315e-04 0
+ 1.978606315e-04 {vdd}
+ 1.983642578e-04 {vdd}
+ 1.983692578e-04 0
+ 1.988728841e-04 0
+ 1.988778841e-04 {vdd}
+ 1.993815104e-04 {vdd}
+ 1.993865104e-04 0
+ 1.998901367e-04 0
+ 1.998951367e-04 {vdd}
+ 2.003987630e-04 {vdd}
+ 2.004037630e-04 0
+ 2.009073893e-04 0
+ 2.009123893e-04 {vdd}
+ 2.014160156e-04 {vdd}
+ 2.014210156e-04 0
+ 2.019246419e-04 0
+ 2.019296419e-04 {vdd}
+ 2.024332682e-04 {vdd}
+ 2.024382682e-04 0
+ 2.029418945e-04 0
+ 2.029468945e-04 {vdd}
+ 2.034505208e-04 {vdd}
+ 2.034555208e-04 0
+ 2.039591471e-04 0
+ 2.039641471e-04 {vdd}
+ 2.044677734e-04 {vdd}
+ 2.044727734e-04 0
+ 2.049763997e-04 0
+ 2.049813997e-04 {vdd}
+ 2.054850260e-04 {vdd}
+ 2.054900260e-04 0
+ 2.059936523e-04 0
+ 2.059986523e-04 {vdd}
+ 2.065022786e-04 {vdd}
+ 2.065072786e-04 0
+ 2.070109049e-04 0
+ 2.070159049e-04 {vdd}
+ 2.075195312e-04 {vdd}
+ 2.075245312e-04 0
+ 2.080281576e-04 0
+ 2.080331576e-04 {vdd}
+ 2.085367839e-04 {vdd}
+ 2.085417839e-04 0
+ 2.090454102e-04 0
+ 2.090504102e-04 {vdd}
+ 2.095540365e-04 {vdd}
+ 2.095590365e-04 0
+ 2.100626628e-04 0
+ 2.100676628e-04 {vdd}
+ 2.105712891e-04 {vdd}
+ 2.105762891e-04 0
+ 2.110799154e-04 0
+ 2.110849154e-04 {vdd}
+ 2.115885417e-04 {vdd}
+ 2.115935417e-04 0
+ 2.120971680e-04 0
+ 2.121021680e-04 {vdd}
+ 2.126057943e-04 {vdd}
+ 2.126107943e-04 0
+ 2.131144206e-04 0
+ 2.131194206e-04 {vdd}
+ 2.136230469e-04 {vdd}
+ 2.136280469e-04 0
+ 2.141316732e-04 0
+ 2.141366732e-04 {vdd}
+ 2.146402995e-04 {vdd}
+ 2.146452995e-04 0
+ 2.151489258e-04 0
+ 2.151539258e-04 {vdd}
+ 2.156575521e-04 {vdd}
+ 2.156625521e-04 0
+ 2.161661784e-04 0
+ 2.161711784e-04 {vdd}
+ 2.166748047e-04 {vdd}
+ 2.166798047e-04 0
+ 2.171834310e-04 0
+ 2.171884310e-04 {vdd}
+ 2.176920573e-04 {vdd}
+ 2.176970573e-04 0
+ 2.182006836e-04 0
+ 2.182056836e-04 {vdd}
+ 2.187093099e-04 {vdd}
+ 2.187143099e-04 0
+ 2.192179362e-04 0
+ 2.192229362e-04 {vdd}
+ 2.197265625e-04 {vdd}
+ 2.197315625e-04 0
+ 2.202351888e-04 0
+ 2.202401888e-04 {vdd}
+ 2.207438151e-04 {vdd}
+ 2.207488151e-04 0
+ 2.212524414e-04 0
+ 2.212574414e-04 {vdd}
+ 2.217610677e-04 {vdd}
+ 2.217660677e-04 0
+ 2.222696940e-04 0
+ 2.222746940e-04 {vdd}
+ 2.227783203e-04 {vdd}
+ 2.227833203e-04 0
+ 2.232869466e-04 0
+ 2.232919466e-04 {vdd}
+ 2.237955729e-04 {vdd}
+ 2.238005729e-04 0
+ 2.243041992e-04 0
+ 2.243091992e-04 {vdd}
+ 2.248128255e-04 {vdd}
+ 2.248178255e-04 0
+ 2.253214518e-04 0
+ 2.253264518e-04 {vdd}
+ 2.258300781e-04 {vdd}
+ 2.258350781e-04 0
+ 2.263387044e-04 0
+ 2.263437044e-04 {vdd}
+ 2.268473307e-04 {vdd}
+ 2.268523307e-04 0
+ 2.273559570e-04 0
+ 2.273609570e-04 {vdd}
+ 2.278645833e-04 {vdd}
+ 2.278695833e-04 0
+ 2.283732096e-04 0
+ 2.283782096e-04 {vdd}
+ 2.288818359e-04 {vdd}
+ 2.288868359e-04 0
+ 2.293904622e-04 0
+ 2.293954622e-04 {vdd}
+ 2.298990885e-04 {vdd}
+ 2.299040885e-04 0
+ 2.304077148e-04 0
+ 2.304127148e-04 {vdd}
+ 2.309163411e-04 {vdd}
+ 2.309213411e-04 0
+ 2.314249674e-04 0
+ 2.314299674e-04 {vdd}
+ 2.319335937e-04 {vdd}
+ 2.319385937e-04 0
+ 2.324422201e-04 0
+ 2.324472201e-04 {vdd}
+ 2.329508464e-04 {vdd}
+ 2.329558464e-04 0
+ 2.334594727e-04 0
+ 2.334644727e-04 {vdd}
+ 2.339680990e-04 {vdd}
+ 2.339730990e-04 0
+ 2.344767253e-04 0
+ 2.344817253e-04 {vdd}
+ 2.349853516e-04 {vdd}
+ 2.349903516e-04 0
+ 2.354939779e-04 0
+ 2.354989779e-04 {vdd}
+ 2.360026042e-04 {vdd}
+ 2.360076042e-04 0
+ 2.365112305e-04 0
+ 2.365162305e-04 {vdd}
+ 2.370198568e-04 {vdd}
+ 2.370248568e-04 0
+ 2.375284831e-04 0
+ 2.375334831e-04 {vdd}
+ 2.380371094e-04 {vdd}
+ 2.380421094e-04 0
+ 2.385457357e-04 0
+ 2.385507357e-04 {vdd}
+ 2.390543620e-04 {vdd}
+ 2.390593620e-04 0
+ 2.395629883e-04 0
+ 2.395679883e-04 {vdd}
+ 2.400716146e-04 {vdd}
+ 2.400766146e-04 0
+ 2.405802409e-04 0
+ 2.405852409e-04 {vdd}
+ 2.410888672e-04 {vdd}
+ 2.410938672e-04 0
+ 2.415974935e-04 0
+ 2.416024935e-04 {vdd}
+ 2.421061198e-04 {vdd}
+ 2.421111198e-04 0
+ 2.426147461e-04 0
+ 2.426197461e-04 {vdd}
+ 2.431233724e-04 {vdd}
+ 2.431283724e-04 0
+ 2.436319987e-04 0
+ 2.436369987e-04 {vdd}
+ 2.441406250e-04 {vdd}
+ 2.441456250e-04 0
+ 2.446492513e-04 0
+ 2.446542513e-04 {vdd}
+ 2.451578776e-04 {vdd}
+ 2.451628776e-04 0
+ 2.456665039e-04 0
+ 2.456715039e-04 {vdd}
+ 2.461751302e-04 {vdd}
+ 2.461801302e-04 0
+ 2.466837565e-04 0
+ 2.466887565e-04 {vdd}
+ 2.471923828e-04 {vdd}
+ 2.471973828e-04 0
+ 2.477010091e-04 0
+ 2.477060091e-04 {vdd}
+ 2.482096354e-04 {vdd}
+ 2.482146354e-04 0
+ 2.487182617e-04 0
+ 2.487232617e-04 {vdd}
+ 2.492268880e-04 {vdd}
+ 2.492318880e-04 0
+ 2.497355143e-04 0
+ 2.497405143e-04 {vdd}
+ 2.502441406e-04 {vdd}
+ 2.502491406e-04 0
+ 2.507527669e-04 0
+ 2.507577669e-04 {vdd}
+ 2.512613932e-04 {vdd}
+ 2.512663932e-04 0
+ 2.517700195e-04 0
+ 2.517750195e-04 {vdd}
+ 2.522786458e-04 {vdd}
+ 2.522836458e-04 0
+ 2.527872721e-04 0
+ 2.527922721e-04 {vdd}
+ 2.532958984e-04 {vdd}
+ 2.533008984e-04 0
+ 2.538045247e-04 0
+ 2.538095247e-04 {vdd}
+ 2.543131510e-04 {vdd}
+ 2.543181510e-04 0
+ 2.548217773e-04 0
+ 2.548267773e-04 {vdd}
+ 2.553304036e-04 {vdd}
+ 2.553354036e-04 0
+ 2.558390299e-04 0
+ 2.558440299e-04 {vdd}
+ 2.563476562e-04 {vdd}
+ 2.563526562e-04 0
+ 2.568562826e-04 0
+ 2.568612826e-04 {vdd}
+ 2.573649089e-04 {vdd}
+ 2.573699089e-04 0
+ 2.578735352e-04 0
+ 2.578785352e-04 {vdd}
+ 2.583821615e-04 {vdd}
+ 2.583871615e-04 0
+ 2.588907878e-04 0
+ 2.588957878e-04 {vdd}
+ 2.593994141e-04 {vdd}
+ 2.594044141e-04 0
+ 2.599080404e-04 0
+ 2.599130404e-04 {vdd}
+ 2.604166667e-04 {vdd}
+ 2.604216667e-04 0
+ 2.609252930e-04 0
+ 2.609302930e-04 {vdd}
+ 2.614339193e-04 {vdd}
+ 2.614389193e-04 0
+ 2.619425456e-04 0
+ 2.619475456e-04 {vdd}
+ 2.624511719e-04 {vdd}
+ 2.624561719e-04 0
+ 2.629597982e-04 0
+ 2.629647982e-04 {vdd}
+ 2.634684245e-04 {vdd}
+ 2.634734245e-04 0
+ 2.639770508e-04 0
+ 2.639820508e-04 {vdd}
+ 2.644856771e-04 {vdd}
+ 2.644906771e-04 0
+ 2.649943034e-04 0
+ 2.649993034e-04 {vdd}
+ 2.655029297e-04 {vdd}
+ 2.655079297e-04 0
+ 2.660115560e-04 0
+ 2.660165560e-04 {vdd}
+ 2.665201823e-04 {vdd}
+ 2.665251823e-04 0
+ 2.670288086e-04 0
+ 2.670338086e-04 {vdd}
+ 2.675374349e-04 {vdd}
+ 2.675424349e-04 0
+ 2.680460612e-04 0
+ 2.680510612e-04 {vdd}
+ 2.685546875e-04 {vdd}
+ 2.685596875e-04 0
+ 2.690633138e-04 0
+ 2.690683138e-04 {vdd}
+ 2.695719401e-04 {vdd}
+ 2.695769401e-04 0
+ 2.700805664e-04 0
+ 2.700855664e-04 {vdd}
+ 2.705891927e-04 {vdd}
+ 2.705941927e-04 0
+ 2.710978190e-04 0
+ 2.711028190e-04 {vdd}
+ 2.716064453e-04 {vdd}
+ 2.716114453e-04 0
+ 2.721150716e-04 0
+ 2.721200716e-04 {vdd}
+ 2.726236979e-04 {vdd}
+ 2.726286979e-04 0
+ 2.731323242e-04 0
+ 2.731373242e-04 {vdd}
+ 2.736409505e-04 {vdd}
+ 2.736459505e-04 0
+ 2.741495768e-04 0
+ 2.741545768e-04 {vdd}
+ 2.746582031e-04 {vdd}
+ 2.746632031e-04 0
+ 2.751668294e-04 0
+ 2.751718294e-04 {vdd}
+ 2.756754557e-04 {vdd}
+ 2.756804557e-04 0
+ 2.761840820e-04 0
+ 2.761890820e-04 {vdd}
+ 2.766927083e-04 {vdd}
+ 2.766977083e-04 0
+ 2.772013346e-04 0
+ 2.772063346e-04 {vdd}
+ 2.777099609e-04 {vdd}
+ 2.777149609e-04 0
+ 2.782185872e-04 0
+ 2.782235872e-04 {vdd}
+ 2.787272135e-04 {vdd}
+ 2.787322135e-04 0
+ 2.792358398e-04 0
+ 2.792408398e-04 {vdd}
+ 2.797444661e-04 {vdd}
+ 2.797494661e-04 0
+ 2.802530924e-04 0
+ 2.802580924e-04 {vdd}
+ 2.807617187e-04 {vdd}
+ 2.807667187e-04 0
+ 2.812703451e-04 0
+ 2.812753451e-04 {vdd}
+ 2.817789714e-04 {vdd}
+ 2.817839714e-04 0
+ 2.822875977e-04 0
+ 2.822925977e-04 {vdd}
+ 2.827962240e-04 {vdd}
+ 2.828012240e-04 0
+ 2.833048503e-04 0
+ 2.833098503e-04 {vdd}
+ 2.838134766e-04 {vdd}
+ 2.838184766e-04 0
+ 2.843221029e-04 0
+ 2.843271029e-04 {vdd}
+ 2.848307292e-04 {vdd}
+ 2.848357292e-04 0
+ 2.853393555e-04 0
+ 2.853443555e-04 {vdd}
+ 2.858479818e-04 {vdd}
+ 2.858529818e-04 0
+ 2.863566081e-04 0
+ 2.863616081e-04 {vdd}
+ 2.868652344e-04 {vdd}
+ 2.868702344e-04 0
+ 2.873738607e-04 0
+ 2.873788607e-04 {vdd}
+ 2.878824870e-04 {vdd}
+ 2.878874870e-04 0
+ 2.883911133e-04 0
+ 2.883961133e-04 {vdd}
+ 2.888997396e-04 {vdd}
+ 2.889047396e-04 0
+ 2.894083659e-04 0
+ 2.894133659e-04 {vdd}
+ 2.899169922e-04 {vdd}
+ 2.899219922e-04 0
+ 2.904256185e-04 0
+ 2.904306185e-04 {vdd}
+ 2.909342448e-04 {vdd}
+ 2.909392448e-04 0
+ 2.914428711e-04 0
+ 2.914478711e-04 {vdd}
+ 2.919514974e-04 {vdd}
+ 2.919564974e-04 0
+ 2.924601237e-04 0
+ 2.924651237e-04 {vdd}
+ 2.929687500e-04 {vdd}
+ 2.929737500e-04 0
+ 2.934773763e-04 0
+ 2.934823763e-04 {vdd}
+ 2.939860026e-04 {vdd}
+ 2.939910026e-04 0
+ 2.944946289e-04 0
+ 2.944996289e-04 {vdd}
+ 2.950032552e-04 {vdd}
+ 2.950082552e-04 0
+ 2.955118815e-04 0
+ 2.955168815e-04 {vdd}
+ 2.960205078e-04 {vdd}
+ 2.960255078e-04 0
+ 2.965291341e-04 0
+ 2.965341341e-04 {vdd}
+ 2.970377604e-04 {vdd}
+ 2.970427604e-04 0
+ 2.975463867e-04 0
+ 2.975513867e-04 {vdd}
+ 2.980550130e-04 {vdd}
+ 2.980600130e-04 0
+ 2.985636393e-04 0
+ 2.985686393e-04 {vdd}
+ 2.990722656e-04 {vdd}
+ 2.990772656e-04 0
+ 2.995808919e-04 0
+ 2.995858919e-04 {vdd}
+ 3.000895182e-04 {vdd}
+ 3.000945182e-04 0
+ 3.005981445e-04 0
+ 3.006031445e-04 {vdd}
+ 3.011067708e-04 {vdd}
+ 3.011117708e-04 0
+ 3.016153971e-04 0
+ 3.016203971e-04 {vdd}
+ 3.021240234e-04 {vdd}
+ 3.021290234e-04 0
+ 3.026326497e-04 0
+ 3.026376497e-04 {vdd}
+ 3.031412760e-04 {vdd}
+ 3.031462760e-04 0
+ 3.036499023e-04 0
+ 3.036549023e-04 {vdd}
+ 3.041585286e-04 {vdd}
+ 3.041635286e-04 0
+ 3.046671549e-04 0
+ 3.046721549e-04 {vdd}
+ 3.051757812e-04 {vdd}
+ 3.051807812e-04 0
+ 3.056844076e-04 0
+ 3.056894076e-04 {vdd}
+ 3.061930339e-04 {vdd}
+ 3.061980339e-04 0
+ 3.067016602e-04 0
+ 3.067066602e-04 {vdd}
+ 3.072102865e-04 {vdd}
+ 3.072152865e-04 0
+ 3.077189128e-04 0
+ 3.077239128e-04 {vdd}
+ 3.082275391e-04 {vdd}
+ 3.082325391e-04 0
+ 3.087361654e-04 0
+ 3.087411654e-04 {vdd}
+ 3.092447917e-04 {vdd}
+ 3.092497917e-04 0
+ 3.097534180e-04 0
+ 3.097584180e-04 {vdd}
+ 3.102620443e-04 {vdd}
+ 3.102670443e-04 0
+ 3.107706706e-04 0
+ 3.107756706e-04 {vdd}
+ 3.112792969e-04 {vdd}
+ 3.112842969e-04 0
+ 3.117879232e-04 0
+ 3.117929232e-04 {vdd}
+ 3.122965495e-04 {vdd}
+ 3.123015495e-04 0
+ 3.128051758e-04 0
+ 3.128101758e-04 {vdd}
+ 3.133138021e-04 {vdd}
+ 3.133188021e-04 0
+ 3.138224284e-04 0
+ 3.138274284e-04 {vdd}
+ 3.143310547e-04 {vdd}
+ 3.143360547e-04 0
+ 3.148396810e-04 0
+ 3.148446810e-04 {vdd}
+ 3.153483073e-04 {vdd}
+ 3.153533073e-04 0
+ 3.158569336e-04 0
+ 3.158619336e-04 {vdd}
+ 3.163655599e-04 {vdd}
+ 3.163705599e-04 0
+ 3.168741862e-04 0
+ 3.168791862e-04 {vdd}
+ 3.173828125e-04 {vdd}
+ 3.173878125e-04 0
+ 3.178914388e-04 0
+ 3.178964388e-04 {vdd}
+ 3.184000651e-04 {vdd}
+ 3.184050651e-04 0
+ 3.189086914e-04 0
+ 3.189136914e-04 {vdd}
+ 3.194173177e-04 {vdd}
+ 3.194223177e-04 0
+ 3.199259440e-04 0
+ 3.199309440e-04 {vdd}
+ 3.204345703e-04 {vdd}
+ 3.204395703e-04 0
+ 3.209431966e-04 0
+ 3.209481966e-04 {vdd}
+ 3.214518229e-04 {vdd}
+ 3.214568229e-04 0
+ 3.219604492e-04 0
+ 3.219654492e-04 {vdd}
+ 3.224690755e-04 {vdd}
+ 3.224740755e-04 0
+ 3.229777018e-04 0
+ 3.229827018e-04 {vdd}
+ 3.234863281e-04 {vdd}
+ 3.234913281e-04 0
+ 3.239949544e-04 0
+ 3.239999544e-04 {vdd}
+ 3.245035807e-04 {vdd}
+ 3.245085807e-04 0
+ 3.250122070e-04 0
+ 3.250172070e-04 {vdd}
+ 3.255208333e-04 {vdd}
+ 3.255258333e-04 0
+ 3.260294596e-04 0
+ 3.260344596e-04 {vdd}
+ 3.265380859e-04 {vdd}
+ 3.265430859e-04 0
+ 3.270467122e-04 0
+ 3.270517122e-04 {vdd}
+ 3.275553385e-04 {vdd}
+ 3.275603385e-04 0
+ 3.280639648e-04 0
+ 3.280689648e-04 {vdd}
+ 3.285725911e-04 {vdd}
+ 3.285775911e-04 0
+ 3.290812174e-04 0
+ 3.290862174e-04 {vdd}
+ 3.295898437e-04 {vdd}
+ 3.295948437e-04 0
+ 3.300984701e-04 0
+ 3.301034701e-04 {vdd}
+ 3.306070964e-04 {vdd}
+ 3.306120964e-04 0
+ 3.311157227e-04 0
+ 3.311207227e-04 {vdd}
+ 3.316243490e-04 {vdd}
+ 3.316293490e-04 0
+ 3.321329753e-04 0
+ 3.321379753e-04 {vdd}
+ 3.326416016e-04 {vdd}
+ 3.326466016e-04 0
+ 3.331502279e-04 0
+ 3.331552279e-04 {vdd}
+ 3.336588542e-04 {vdd}
+ 3.336638542e-04 0
+ 3.341674805e-04 0
+ 3.341724805e-04 {vdd}
+ 3.346761068e-04 {vdd}
+ 3.346811068e-04 0
+ 3.351847331e-04 0
+ 3.351897331e-04 {vdd}
+ 3.356933594e-04 {vdd}
+ 3.356983594e-04 0
+ 3.362019857e-04 0
+ 3.362069857e-04 {vdd}
+ 3.367106120e-04 {vdd}
+ 3.367156120e-04 0
+ 3.372192383e-04 0
+ 3.372242383e-04 {vdd}
+ 3.377278646e-04 {vdd}
+ 3.377328646e-04 0
+ 3.382364909e-04 0
+ 3.382414909e-04 {vdd}
+ 3.387451172e-04 {vdd}
+ 3.387501172e-04 0
+ 3.392537435e-04 0
+ 3.392587435e-04 {vdd}
+ 3.397623698e-04 {vdd}
+ 3.397673698e-04 0
+ 3.402709961e-04 0
+ 3.402759961e-04 {vdd}
+ 3.407796224e-04 {vdd}
+ 3.407846224e-04 0
+ 3.412882487e-04 0
+ 3.412932487e-04 {vdd}
+ 3.417968750e-04 {vdd}
+ 3.418018750e-04 0
+ 3.423055013e-04 0
+ 3.423105013e-04 {vdd}
+ 3.428141276e-04 {vdd}
+ 3.428191276e-04 0
+ 3.433227539e-04 0
+ 3.433277539e-04 {vdd}
+ 3.438313802e-04 {vdd}
+ 3.438363802e-04 0
+ 3.443400065e-04 0
+ 3.443450065e-04 {vdd}
+ 3.448486328e-04 {vdd}
+ 3.448536328e-04 0
+ 3.453572591e-04 0
+ 3.453622591e-04 {vdd}
+ 3.458658854e-04 {vdd}
+ 3.458708854e-04 0
+ 3.463745117e-04 0
+ 3.463795117e-04 {vdd}
+ 3.468831380e-04 {vdd}
+ 3.468881380e-04 0
+ 3.473917643e-04 0
+ 3.473967643e-04 {vdd}
+ 3.479003906e-04 {vdd}
+ 3.479053906e-04 0
+ 3.484090169e-04 0
+ 3.484140169e-04 {vdd}
+ 3.489176432e-04 {vdd}
+ 3.489226432e-04 0
+ 3.494262695e-04 0
+ 3.494312695e-04 {vdd}
+ 3.499348958e-04 {vdd}
+ 3.499398958e-04 0
+ 3.504435221e-04 0
+ 3.504485221e-04 {vdd}
+ 3.509521484e-04 {vdd}
+ 3.509571484e-04 0
+ 3.514607747e-04 0
+ 3.514657747e-04 {vdd}
+ 3.519694010e-04 {vdd}
+ 3.519744010e-04 0
+ 3.524780273e-04 0
+ 3.524830273e-04 {vdd}
+ 3.529866536e-04 {vdd}
+ 3.529916536e-04 0
+ 3.534952799e-04 0
+ 3.535002799e-04 {vdd}
+ 3.540039062e-04 {vdd}
+ 3.540089062e-04 0
+ 3.545125326e-04 0
+ 3.545175326e-04 {vdd}
+ 3.550211589e-04 {vdd}
+ 3.550261589e-04 0
+ 3.555297852e-04 0
+ 3.555347852e-04 {vdd}
+ 3.560384115e-04 {vdd}
+ 3.560434115e-04 0
+ 3.565470378e-04 0
+ 3.565520378e-04 {vdd}
+ 3.570556641e-04 {vdd}
+ 3.570606641e-04 0
+ 3.575642904e-04 0
+ 3.575692904e-04 {vdd}
+ 3.580729167e-04 {vdd}
+ 3.580779167e-04 0
+ 3.585815430e-04 0
+ 3.585865430e-04 {vdd}
+ 3.590901693e-04 {vdd}
+ 3.590951693e-04 0
+ 3.595987956e-04 0
+ 3.596037956e-04 {vdd}
+ 3.601074219e-04 {vdd}
+ 3.601124219e-04 0
+ 3.606160482e-04 0
+ 3.606210482e-04 {vdd}
+ 3.611246745e-04 {vdd}
+ 3.611296745e-04 0
+ 3.616333008e-04 0
+ 3.616383008e-04 {vdd}
+ 3.621419271e-04 {vdd}
+ 3.621469271e-04 0
+ 3.626505534e-04 0
+ 3.626555534e-04 {vdd}
+ 3.631591797e-04 {vdd}
+ 3.631641797e-04 0
+ 3.636678060e-04 0
+ 3.636728060e-04 {vdd}
+ 3.641764323e-04 {vdd}
+ 3.641814323e-04 0
+ 3.646850586e-04 0
+ 3.646900586e-04 {vdd}
+ 3.651936849e-04 {vdd}
+ 3.651986849e-04 0
+ 3.657023112e-04 0
+ 3.657073112e-04 {vdd}
+ 3.662109375e-04 {vdd}
+ 3.662159375e-04 0
+ 3.667195638e-04 0
+ 3.667245638e-04 {vdd}
+ 3.672281901e-04 {vdd}
+ 3.672331901e-04 0
+ 3.677368164e-04 0
+ 3.677418164e-04 {vdd}
+ 3.682454427e-04 {vdd}
+ 3.682504427e-04 0
+ 3.687540690e-04 0
+ 3.687590690e-04 {vdd}
+ 3.692626953e-04 {vdd}
+ 3.692676953e-04 0
+ 3.697713216e-04 0
+ 3.697763216e-04 {vdd}
+ 3.702799479e-04 {vdd}
+ 3.702849479e-04 0
+ 3.707885742e-04 0
+ 3.707935742e-04 {vdd}
+ 3.712972005e-04 {vdd}
+ 3.713022005e-04 0
+ 3.718058268e-04 0
+ 3.718108268e-04 {vdd}
+ 3.723144531e-04 {vdd}
+ 3.723194531e-04 0
+ 3.728230794e-04 0
+ 3.728280794e-04 {vdd}
+ 3.733317057e-04 {vdd}
+ 3.733367057e-04 0
+ 3.738403320e-04 0
+ 3.738453320e-04 {vdd}
+ 3.743489583e-04 {vdd}
+ 3.743539583e-04 0
+ 3.748575846e-04 0
+ 3.748625846e-04 {vdd}
+ 3.753662109e-04 {vdd}
+ 3.753712109e-04 0
+ 3.758748372e-04 0
+ 3.758798372e-04 {vdd}
+ 3.763834635e-04 {vdd}
+ 3.763884635e-04 0
+ 3.768920898e-04 0
+ 3.768970898e-04 {vdd}
+ 3.774007161e-04 {vdd}
+ 3.774057161e-04 0
+ 3.779093424e-04 0
+ 3.779143424e-04 {vdd}
+ 3.784179687e-04 {vdd}
+ 3.784229687e-04 0
+ 3.789265951e-04 0
+ 3.789315951e-04 {vdd}
+ 3.794352214e-04 {vdd}
+ 3.794402214e-04 0
+ 3.799438477e-04 0
+ 3.799488477e-04 {vdd}
+ 3.804524740e-04 {vdd}
+ 3.804574740e-04 0
+ 3.809611003e-04 0
+ 3.809661003e-04 {vdd}
+ 3.814697266e-04 {vdd}
+ 3.814747266e-04 0
+ 3.819783529e-04 0
+ 3.819833529e-04 {vdd}
+ 3.824869792e-04 {vdd}
+ 3.824919792e-04 0
+ 3.829956055e-04 0
+ 3.830006055e-04 {vdd}
+ 3.835042318e-04 {vdd}
+ 3.835092318e-04 0
+ 3.840128581e-04 0
+ 3.840178581e-04 {vdd}
+ 3.845214844e-04 {vdd}
+ 3.845264844e-04 0
+ 3.850301107e-04 0
+ 3.850351107e-04 {vdd}
+ 3.855387370e-04 {vdd}
+ 3.855437370e-04 0
+ 3.860473633e-04 0
+ 3.860523633e-04 {vdd}
+ 3.865559896e-04 {vdd}
+ 3.865609896e-04 0
+ 3.870646159e-04 0
+ 3.870696159e-04 {vdd}
+ 3.875732422e-04 {vdd}
+ 3.875782422e-04 0
+ 3.880818685e-04 0
+ 3.880868685e-04 {vdd}
+ 3.885904948e-04 {vdd}
+ 3.885954948e-04 0
+ 3.890991211e-04 0
+ 3.891041211e-04 {vdd}
+ 3.896077474e-04 {vdd}
+ 3.896127474e-04 0
+ 3.901163737e-04 0
+ 3.901213737e-04 {vdd}
+ 3.906250000e-04 {vdd}
+ 3.906300000e-04 0
+ 3.911336263e-04 0
+ 3.911386263e-04 {vdd}
+ 3.916422526e-04 {vdd}
+ 3.916472526e-04 0
+ 3.921508789e-04 0
+ 3.921558789e-04 {vdd}
+ 3.926595052e-04 {vdd}
+ 3.926645052e-04 0
+ 3.931681315e-04 0
+ 3.931731315e-04 {vdd}
+ 3.936767578e-04 {vdd}
+ 3.936817578e-04 0
+ 3.941853841e-04 0
+ 3.941903841e-04 {vdd}
+ 3.946940104e-04 {vdd}
+ 3.946990104e-04 0
+ 3.952026367e-04 0
+ 3.952076367e-04 {vdd}
+ 3.957112630e-04 {vdd}
+ 3.957162630e-04 0
+ 3.962198893e-04 0
+ 3.962248893e-04 {vdd}
+ 3.967285156e-04 {vdd}
+ 3.967335156e-04 0
+ 3.972371419e-04 0
+ 3.972421419e-04 {vdd}
+ {3.977457682e-04 + 1.525878906e-06 * stretch} {vdd}
+ {3.977507682e-04 + 1.525878906e-06 * stretch} 0
+ {3.982543945e-04 + 3.051757812e-06 * stretch} 0
+ {3.982593945e-04 + 3.051757812e-06 * stretch} {vdd}
+ {3.987630208e-04 + 4.577636719e-06 * stretch} {vdd}
+ {3.987680208e-04 + 4.577636719e-06 * stretch} 0
+ {3.992716471e-04 + 6.103515625e-06 * stretch} 0
+ {3.992766471e-04 + 6.103515625e-06 * stretch} {vdd}
+ {3.997802734e-04 + 7.629394531e-06 * stretch} {vdd}
+ {3.997852734e-04 + 7.629394531e-06 * stretch} 0
+ {4.002888997e-04 + 9.155273437e-06 * stretch} 0
+ {4.002938997e-04 + 9.155273437e-06 * stretch} {vdd}
+ {4.007975260e-04 + 1.068115234e-05 * stretch} {vdd}
+ {4.008025260e-04 + 1.068115234e-05 * stretch} 0
+ {4.013061523e-04 + 1.220703125e-05 * stretch} 0
+ {4.013111523e-04 + 1.220703125e-05 * stretch} {vdd}
+ {4.018147786e-04 + 1.373291016e-05 * stretch} {vdd}
+ {4.018197786e-04 + 1.373291016e-05 * stretch} 0
+ {4.023234049e-04 + 1.525878906e-05 * stretch} 0
+ {4.023284049e-04 + 1.525878906e-05 * stretch} {vdd}
+ {4.028320312e-04 + 1.678466797e-05 * stretch} {vdd}
+ {4.028370312e-04 + 1.678466797e-05 * stretch} 0
+ {4.033406576e-04 + 1.831054687e-05 * stretch} 0
+ {4.033456576e-04 + 1.831054687e-05 * stretch} {vdd}
+ {4.038492839e-04 + 1.983642578e-05 * stretch} {vdd}
+ {4.038542839e-04 + 1.983642578e-05 * stretch} 0
+ {4.043579102e-04 + 2.136230469e-05 * stretch} 0
+ {4.043629102e-04 + 2.136230469e-05 * stretch} {vdd}
+ {4.048665365e-04 + 2.288818359e-05 * stretch} {vdd}
+ {4.048715365e-04 + 2.288818359e-05 * stretch} 0
+ {4.053751628e-04 + 2.441406250e-05 * stretch} 0
+ {4.053801628e-04 + 2.441406250e-05 * stretch} {vdd}
+ {4.058837891e-04 + 2.593994141e-05 * stretch} {vdd}
+ {4.058887891e-04 + 2.593994141e-05 * stretch} 0
+ {4.063924154e-04 + 2.746582031e-05 * stretch} 0
+ {4.063974154e-04 + 2.746582031e-05 * stretch} {vdd}
+ {4.069010417e-04 + 2.899169922e-05 * stretch} {vdd}
+ {4.069060417e-04 + 2.899169922e-05 * stretch} 0
+ {4.074096680e-04 + 3.051757812e-05 * stretch} 0
+ {4.074146680e-04 + 3.051757812e-05 * stretch} {vdd}
+ {4.079182943e-04 + 3.204345703e-05 * stretch} {vdd}
+ {4.079232943e-04 + 3.204345703e-05 * stretch} 0
+ {4.084269206e-04 + 3.356933594e-05 * stretch} 0
+ {4.084319206e-04 + 3.356933594e-05 * stretch} {vdd}
+ {4.089355469e-04 + 3.509521484e-05 * stretch} {vdd}
+ {4.089405469e-04 + 3.509521484e-05 * stretch} 0
+ {4.094441732e-04 + 3.662109375e-05 * stretch} 0
+ {4.094491732e-04 + 3.662109375e-05 * stretch} {vdd}
+ {4.099527995e-04 + 3.814697266e-05 * stretch} {vdd}
+ {4.099577995e-04 + 3.814697266e-05 * stretch} 0
+ {4.104614258e-04 + 3.967285156e-05 * stretch} 0
+ {4.104664258e-04 + 3.967285156e-05 * stretch} {vdd}
+ {4.109700521e-04 + 4.119873047e-05 * stretch} {vdd}
+ {4.109750521e-04 + 4.119873047e-05 * stretch} 0
+ {4.114786784e-04 + 4.272460937e-05 * stretch} 0
+ {4.114836784e-04 + 4.272460937e-05 * stretch} {vdd}
+ {4.119873047e-04 + 4.425048828e-05 * stretch} {vdd}
+ {4.119923047e-04 + 4.425048828e-05 * stretch} 0
+ {4.124959310e-04 + 4.577636719e-05 * stretch} 0
+ {4.125009310e-04 + 4.577636719e-05 * stretch} {vdd}
+ {4.130045573e-04 + 4.730224609e-05 * stretch} {vdd}
+ {4.130095573e-04 + 4.730224609e-05 * stretch} 0
+ {4.135131836e-04 + 4.882812500e-05 * stretch} 0
+ {4.135181836e-04 + 4.882812500e-05 * stretch} {vdd}
+ {4.140218099e-04 + 5.035400391e-05 * stretch} {vdd}
+ {4.140268099e-04 + 5.035400391e-05 * stretch} 0
+ {4.145304362e-04 + 5.187988281e-05 * stretch} 0
+ {4.145354362e-04 + 5.187988281e-05 * stretch} {vdd}
+ {4.150390625e-04 + 5.340576172e-05 * stretch} {vdd}
+ {4.150440625e-04 + 5.340576172e-05 * stretch} 0
+ {4.155476888e-04 + 5.493164062e-05 * stretch} 0
+ {4.155526888e-04 + 5.493164062e-05 * stretch} {vdd}
+ {4.160563151e-04 + 5.645751953e-05 * stretch} {vdd}
+ {4.160613151e-04 + 5.645751953e-05 * stretch} 0
+ {4.165649414e-04 + 5.798339844e-05 * stretch} 0
+ {4.165699414e-04 + 5.798339844e-05 * stretch} {vdd}
+ {4.170735677e-04 + 5.950927734e-05 * stretch} {vdd}
+ {4.170785677e-04 + 5.950927734e-05 * stretch} 0
+ {4.175821940e-04 + 6.103515625e-05 * stretch} 0
+ {4.175871940e-04 + 6.103515625e-05 * stretch} {vdd}
+ {4.180908203e-04 + 6.256103516e-05 * stretch} {vdd}
+ {4.180958203e-04 + 6.256103516e-05 * stretch} 0
+ {4.185994466e-04 + 6.408691406e-05 * stretch} 0
+ {4.186044466e-04 + 6.408691406e-05 * stretch} {vdd}
+ {4.191080729e-04 + 6.561279297e-05 * stretch} {vdd}
+ {4.191130729e-04 + 6.561279297e-05 * stretch} 0
+ {4.196166992e-04 + 6.713867187e-05 * stretch} 0
+ {4.196216992e-04 + 6.713867187e-05 * stretch} {vdd}
+ {4.201253255e-04 + 6.866455078e-05 * stretch} {vdd}
+ {4.201303255e-04 + 6.866455078e-05 * stretch} 0
+ {4.206339518e-04 + 7.019042969e-05 * stretch} 0
+ {4.206389518e-04 + 7.019042969e-05 * stretch} {vdd}
+ {4.211425781e-04 + 7.171630859e-05 * stretch} {vdd}
+ {4.211475781e-04 + 7.171630859e-05 * stretch} 0
+ {4.216512044e-04 + 7.324218750e-05 * stretch} 0
+ {4.216562044e-04 + 7.324218750e-05 * stretch} {vdd}
+ {4.221598307e-04 + 7.476806641e-05 * stretch} {vdd}
+ {4.221648307e-04 + 7.476806641e-05 * stretch} 0
+ {4.226684570e-04 + 7.629394531e-05 * stretch} 0
+ {4.226734570e-04 + 7.629394531e-05 * stretch} {vdd}
+ {4.231770833e-04 + 7.781982422e-05 * stretch} {vdd}
+ {4.231820833e-04 + 7.781982422e-05 * stretch} 0
+ {4.236857096e-04 + 7.934570312e-05 * stretch} 0
+ {4.236907096e-04 + 7.934570312e-05 * stretch} {vdd}
+ {4.241943359e-04 + 8.087158203e-05 * stretch} {vdd}
+ {4.241993359e-04 + 8.087158203e-05 * stretch} 0
+ {4.247029622e-04 + 8.239746094e-05 * stretch} 0
+ {4.247079622e-04 + 8.239746094e-05 * stretch} {vdd}
+ {4.252115885e-04 + 8.392333984e-05 * stretch} {vdd}
+ {4.252165885e-04 + 8.392333984e-05 * stretch} 0
+ {4.257202148e-04 + 8.544921875e-05 * stretch} 0
+ {4.257252148e-04 + 8.544921875e-05 * stretch} {vdd}
+ {4.262288411e-04 + 8.697509766e-05 * stretch} {vdd}
+ {4.262338411e-04 + 8.697509766e-05 * stretch} 0
+ {4.267374674e-04 + 8.850097656e-05 * stretch} 0
+ {4.267424674e-04 + 8.850097656e-05 * stretch} {vdd}
+ {4.272460937e-04 + 9.002685547e-05 * stretch} {vdd}
+ {4.272510937e-04 + 9.002685547e-05 * stretch} 0
+ {4.277547201e-04 + 9.155273437e-05 * stretch} 0
+ {4.277597201e-04 + 9.155273437e-05 * stretch} {vdd}
+ {4.282633464e-04 + 9.307861328e-05 * stretch} {vdd}
+ {4.282683464e-04 + 9.307861328e-05 * stretch} 0
+ {4.287719727e-04 + 9.460449219e-05 * stretch} 0
+ {4.287769727e-04 + 9.460449219e-05 * stretch} {vdd}
+ {4.292805990e-04 + 9.613037109e-05 * stretch} {vdd}
+ {4.292855990e-04 + 9.613037109e-05 * stretch} 0
+ {4.297892253e-04 + 9.765625000e-05 * stretch} 0
+ {4.297942253e-04 + 9.765625000e-05 * stretch} {vdd}
+ {4.302978516e-04 + 9.765625000e-05 * stretch} {vdd}
+ {4.303028516e-04 + 9.765625000e-05 * stretch} 0
+ {4.308064779e-04 + 9.765625000e-05 * stretch} 0
+ {4.308114779e-04 + 9.765625000e-05 * stretch} {vdd}
+ {4.313151042e-04 + 9.765625000e-05 * stretch} {vdd}
+ {4.313201042e-04 + 9.765625000e-05 * stretch} 0
+ {4.318237305e-04 + 9.765625000e-05 * stretch} 0
+ {4.318287305e-04 + 9.765625000e-05 * stretch} {vdd}
+ {4.323323568e-04 + 9.765625000e-05 * stretch} {vdd}
+ {4.323373568e-04 + 9.765625000e-05 * stretch} 0
+ {4.328409831e-04 + 9.765625000e-05 * stretch} 0
+ {4.328459831e-04 + 9.765625000e-05 * stretch} {vdd}
+ {4.333496094e-04 + 9.765625000e-05 * stretch} {vdd}
+ {4.333546094e-04 + 9.765625000e-05 * stretch} 0
+ {4.338582357e-04 + 9.765625000e-05 * stretch} 0
+ {4.338632357e-04 + 9.765625000e-05 * stretch} {vdd}
+ {4.343668620e-04 + 9.765625000e-05 * stretch} {vdd}
+ {4.343718620e-04 + 9.765625000e-05 * stretch} 0
+ {4.348754883e-04 + 9.765625000e-05 * stretch} 0
+ {4.348804883e-04 + 9.765625000e-05 * stretch} {vdd}
+ {4.353841146e-04 + 9.765625000e-05 * stretch} {vdd}
+ {4.353891146e-04 + 9.765625000e-05 * stretch} 0
+ {4.358927409e-04 + 9.765625000e-05 * stretch} 0
+ {4.358977409e-04 + 9.765625000e-05 * stretch} {vdd}
+ {4.364013672e-04 + 9.765625000e-05 * stretch} {vdd}
+ {4.364063672e-04 + 9.765625000e-05 * stretch} 0
+ {4.369099935e-04 + 9.765625000e-05 * stretch} 0
+ {4.369149935e-04 + 9.765625000e-05 * stretch} {vdd}
+ {4.374186198e-04 + 9.765625000e-05 * stretch} {vdd}
+ {4.374236198e-04 + 9.765625000e-05 * stretch} 0 )
