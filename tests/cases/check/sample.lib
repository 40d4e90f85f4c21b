/* inv_1 and buf_1 of the sample library in doc/samples (as written at commit 69789e8), with one template for each table shape in place of lastcorner_delay and driver_waveform_template */
library ("lastcorner__tt_025C_1v80") {
    comment : "Written by lastcorner from ngspice runs of Magic extractions of the kit layouts";
    technology(cmos);
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    delay_model : "table_lookup";
    in_place_swap_mode : "match_footprint";
    nom_process : 1.0000000000;
    default_fanout_load : 1.0000000000;
    bus_naming_style : "%s[%d]";
    capacitive_load_unit(1.0000000000, "pf");
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.0000000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    default_max_transition : 1.5000000000;
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VNB", 0.0000000000);
    lu_table_template ("lastcorner_delay_15x15") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01000000000, 0.02037887906, 0.04110247106, 0.08130131637, 0.1554476050, 0.2187394292, 0.2820312533, 0.3798105187, 0.4775897841, 0.6134867272, 0.7493836704, 0.9215172457, 1.093650821, 1.296825411, 1.500000000");
        index_2("0.0005000000000, 0.0009362476042, 0.001753119153, 0.002517913183, 0.003282707214, 0.004714780371, 0.006146853528, 0.008828403654, 0.01150995378, 0.01653114354, 0.02155233330, 0.03095448707, 0.04035664084, 0.07556761660, 0.1415000000");
    }
    lu_table_template ("lastcorner_delay_10x10") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01000000000, 0.02037887906, 0.04110247106, 0.08130131637, 0.1554476050, 0.2820312533, 0.4775897841, 0.7493836704, 1.093650821, 1.500000000");
        index_2("0.0005000000000, 0.0009125102565, 0.001665349936, 0.003039297795, 0.005546780820, 0.01012298878, 0.01847466217, 0.03371663743, 0.06153355494, 0.1123000000");
    }
    lu_table_template ("driver_waveform_10x3") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("0.01000000000, 0.02037887906, 0.04110247106, 0.08130131637, 0.1554476050, 0.2820312533, 0.4775897841, 0.7493836704, 1.093650821, 1.500000000");
        index_2("0.0000000000, 0.5000000000, 1.000000000");
    }
    normalized_driver_waveform ("driver_waveform_10x3") {
        index_1("0.01000000000, 0.02037887906, 0.04110247106, 0.08130131637, 0.1554476050, 0.2820312533, 0.4775897841, 0.7493836704, 1.093650821, 1.500000000");
        index_2("0.0000000000, 0.5000000000, 1.000000000");
        values("0.0000000000, 0.008333333300, 0.01666666660", \
            "0.0000000000, 0.01698239915, 0.03396479830", \
            "0.0000000000, 0.03425205908, 0.06850411816", \
            "0.0000000000, 0.06775109671, 0.1355021934", \
            "0.0000000000, 0.1295396704, 0.2590793407", \
            "0.0000000000, 0.2350260435, 0.4700520869", \
            "0.0000000000, 0.3979914851, 0.7959829702", \
            "0.0000000000, 0.6244863895, 1.248972779", \
            "0.0000000000, 0.9113756805, 1.822751361", \
            "0.0000000000, 1.249999995, 2.499999990");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0024230051;
            rise_capacitance : 0.0024231030;
            fall_capacitance : 0.0024229071;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1415000000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("lastcorner_delay_15x15") {
                    index_1("0.01000000000, 0.02037887906, 0.04110247106, 0.08130131637, 0.1554476050, 0.2187394292, 0.2820312533, 0.3798105187, 0.4775897841, 0.6134867272, 0.7493836704, 0.9215172457, 1.093650821, 1.296825411, 1.500000000");
                    index_2("0.0005000000000, 0.0009362476042, 0.001753119153, 0.002517913183, 0.003282707214, 0.004714780371, 0.006146853528, 0.008828403654, 0.01150995378, 0.01653114354, 0.02155233330, 0.03095448707, 0.04035664084, 0.07556761660, 0.1415000000");
                    values("0.02490500532, 0.02846063074, 0.03494438260, 0.04088237909, 0.04674027089, 0.05757861063, 0.06831667919, 0.08828576745, 0.1081629546, 0.1452717914, 0.1823129873, 0.2515970952, 0.3208379307, 0.5800260287, 1.065244309", \
                        "0.02906404482, 0.03255219424, 0.03898926791, 0.04493303992, 0.05081738104, 0.06172289471, 0.07252866596, 0.09260390413, 0.1125608297, 0.1497714603, 0.1868782231, 0.2562372457, 0.3255224950, 0.5847863447, 1.070044430", \
                        "0.03839564300, 0.04176553490, 0.04805418648, 0.05391503705, 0.05975158617, 0.07062397574, 0.08143607315, 0.1015631679, 0.1215837417, 0.1589012378, 0.1960906995, 0.2655566018, 0.3349110265, 0.5943013220, 1.079640457", \
                        "0.05480020994, 0.05926961148, 0.06656782095, 0.07240370085, 0.07813434041, 0.08886917465, 0.09959598205, 0.1196457191, 0.1396471738, 0.1769919762, 0.2142338793, 0.2837981353, 0.3532323037, 0.6127969415, 1.098263680", \
                        "0.07762535759, 0.08405291475, 0.09446593357, 0.1029173190, 0.1105032913, 0.1230918357, 0.1341359143, 0.1539915884, 0.1738687282, 0.2110890632, 0.2482830738, 0.3178439885, 0.3873136655, 0.6470299592, 1.132656623", \
                        "0.09362421182, 0.1014493267, 0.1141092422, 0.1243581147, 0.1335315802, 0.1486902507, 0.1620093171, 0.1837070629, 0.2034837433, 0.2405741331, 0.2776883957, 0.3471738795, 0.4166168812, 0.6763526122, 1.162056122", \
                        "0.1078052615, 0.1168551580, 0.1315057258, 0.1433605360, 0.1539598481, 0.1714397161, 0.1867537334, 0.2116282092, 0.2332212111, 0.2702456530, 0.3072754387, 0.3766643538, 0.4460571396, 0.7057519235, 1.191490470", \
                        "0.1274533100, 0.1381415007, 0.1554922754, 0.1695504343, 0.1821199113, 0.2028280848, 0.2209332238, 0.2502381598, 0.2755520777, 0.3162901439, 0.3532076476, 0.4224380382, 0.4917332928, 0.7512942726, 1.237025090", \
                        "0.1453053667, 0.1573948722, 0.1770967166, 0.1931001027, 0.2074242024, 0.2310308707, 0.2516596875, 0.2849963608, 0.3137171860, 0.3597507604, 0.3993068617, 0.4683894929, 0.5375789501, 0.7969582960, 1.282626471", \
                        "0.1681765836, 0.1819399075, 0.2044727886, 0.2228514608, 0.2393408527, 0.2665590442, 0.2903587473, 0.3287976135, 0.3618567863, 0.4146745793, 0.4598672875, 0.5324469434, 0.6014945433, 0.8605830629, 1.346101375", \
                        "0.1895187873, 0.2047159015, 0.2297048620, 0.2501676216, 0.2685717819, 0.2990192181, 0.3256823733, 0.3687672957, 0.4058042706, 0.4648799749, 0.5152904082, 0.5955883953, 0.6655712863, 0.9243547671, 1.409673792", \
                        "0.2150481728, 0.2318196551, 0.2595175377, 0.2822995922, 0.3028557953, 0.3369633377, 0.3669034183, 0.4153560348, 0.4570239896, 0.5234312707, 0.5799880091, 0.6697783195, 0.7463650901, 1.005296986, 1.490317906", \
                        "0.2393718515, 0.2575217861, 0.2875970529, 0.3124244490, 0.3348891955, 0.3722748584, 0.4051767989, 0.4585268423, 0.5044564195, 0.5776575026, 0.6399417989, 0.7386225216, 0.8225353586, 1.086386334, 1.571077888", \
                        "0.2669445148, 0.2865396646, 0.3191049627, 0.3460796483, 0.3705556038, 0.4114166086, 0.4474873129, 0.5061244064, 0.5566939364, 0.6373473593, 0.7059517602, 0.8144911321, 0.9065647069, 1.182245022, 1.666529492", \
                        "0.2935836211, 0.3144745751, 0.3492709641, 0.3781703458, 0.4044526443, 0.4484488537, 0.4873961203, 0.5508763610, 0.6057328230, 0.6933246819, 0.7678509835, 0.8856742871, 0.9854664572, 1.278219745, 1.762101330");
                }
                cell_fall ("lastcorner_delay_15x15") {
                    index_1("0.01000000000, 0.02037887906, 0.04110247106, 0.08130131637, 0.1554476050, 0.2187394292, 0.2820312533, 0.3798105187, 0.4775897841, 0.6134867272, 0.7493836704, 0.9215172457, 1.093650821, 1.296825411, 1.500000000");
                    index_2("0.0005000000000, 0.0009362476042, 0.001753119153, 0.002517913183, 0.003282707214, 0.004714780371, 0.006146853528, 0.008828403654, 0.01150995378, 0.01653114354, 0.02155233330, 0.03095448707, 0.04035664084, 0.07556761660, 0.1415000000");
                    values("0.01371049471, 0.01523287205, 0.01800614147, 0.02055110917, 0.02306853600, 0.02774288994, 0.03238935394, 0.04105342227, 0.04969496836, 0.06585129472, 0.08199312800, 0.1122031647, 0.1424045007, 0.2554842632, 0.4672071682", \
                        "0.01739136561, 0.01892043755, 0.02172057182, 0.02429196811, 0.02683263593, 0.03154054819, 0.03621150173, 0.04490562845, 0.05356634571, 0.06974425717, 0.08589873600, 0.1161222651, 0.1463312360, 0.2594243670, 0.4711514075", \
                        "0.02267240670, 0.02498089745, 0.02873864684, 0.03180060547, 0.03454663669, 0.03926225228, 0.04394643779, 0.05266570539, 0.06134622674, 0.07754962803, 0.09372048403, 0.1239625699, 0.1541824705, 0.2672942298, 0.4790337538", \
                        "0.02856856269, 0.03193538387, 0.03741879332, 0.04188302845, 0.04589290918, 0.05253977232, 0.05839398023, 0.06794995655, 0.07661284117, 0.09280832424, 0.1089806856, 0.1392295182, 0.1694555269, 0.2825808166, 0.4943305628", \
                        "0.03393619562, 0.03876419607, 0.04662190888, 0.05301586976, 0.05875570026, 0.06825774389, 0.07660611031, 0.09018108479, 0.1019496452, 0.1209173976, 0.1374098924, 0.1675837948, 0.1977740037, 0.3108527036, 0.5225832916", \
                        "0.03590912437, 0.04175578063, 0.05126636372, 0.05900091247, 0.06594108425, 0.07742371118, 0.08750493858, 0.1038784582, 0.1180475184, 0.1408253506, 0.1604127506, 0.1919735781, 0.2220913411, 0.3350627073, 0.5467402710", \
                        "0.03652994784, 0.04327167955, 0.05423687626, 0.06315209010, 0.07114957700, 0.08437622512, 0.09598298525, 0.1148208680, 0.1311065779, 0.1572484963, 0.1796862475, 0.2155717095, 0.2465337269, 0.3593420702, 0.5709343192", \
                        "0.03576869164, 0.04373143661, 0.05668445643, 0.06721520984, 0.07666084763, 0.09227803647, 0.1059757263, 0.1281918565, 0.1473801689, 0.1781400372, 0.2044939636, 0.2465447151, 0.2825068135, 0.3969833246, 0.6083834081", \
                        "0.03359154562, 0.04263487232, 0.05735194742, 0.06932123250, 0.08005762716, 0.09780715620, 0.1133729532, 0.1386084033, 0.1603916770, 0.1952818832, 0.2251412209, 0.2727138212, 0.3133255737, 0.4347786943, 0.6459184499", \
                        "0.02897232293, 0.03935396911, 0.05625933601, 0.07001678563, 0.08236203526, 0.1027769106, 0.1206780360, 0.1496951347, 0.1747312883, 0.2148010255, 0.2490585932, 0.3035627233, 0.3500128554, 0.4868859876, 0.6982259357", \
                        "0.02304121159, 0.03462027723, 0.05348865229, 0.06885405899, 0.08264843230, 0.1054690236, 0.1254865647, 0.1579306528, 0.1859196584, 0.2306956798, 0.2689511248, 0.3297593710, 0.3815211216, 0.5337060992, 0.7506921197", \
                        "0.01418407247, 0.02712876072, 0.04824385929, 0.06545353193, 0.08091308099, 0.1065031376, 0.1289610466, 0.1653737783, 0.1967833410, 0.2470190391, 0.2899168693, 0.3580483236, 0.4159830188, 0.5859635529, 0.8173671706", \
                        "0.004212885659, 0.01839403860, 0.04155000207, 0.06043946386, 0.07741780133, 0.1055386912, 0.1302312032, 0.1702839546, 0.2048432358, 0.2601083501, 0.3072886018, 0.3821799747, 0.4458146033, 0.6322321605, 0.8838042538", \
                        "-0.008634094966, 0.006877939351, 0.03223665899, 0.05294376007, 0.07156843482, 0.1024376811, 0.1295610642, 0.1735817763, 0.2115799415, 0.2723560273, 0.3242284676, 0.4065371987, 0.4764297698, 0.6808986953, 0.9561381146", \
                        "-0.02238662494, -0.005653840079, 0.02173069463, 0.04411292282, 0.06425763022, 0.09766846652, 0.1270436980, 0.1747471186, 0.2159432624, 0.2818520634, 0.3381095021, 0.4273491252, 0.5030942935, 0.7244533324, 1.021834927");
                }
                rise_transition ("lastcorner_delay_15x15") {
                    index_1("0.01000000000, 0.02037887906, 0.04110247106, 0.08130131637, 0.1554476050, 0.2187394292, 0.2820312533, 0.3798105187, 0.4775897841, 0.6134867272, 0.7493836704, 0.9215172457, 1.093650821, 1.296825411, 1.500000000");
                    index_2("0.0005000000000, 0.0009362476042, 0.001753119153, 0.002517913183, 0.003282707214, 0.004714780371, 0.006146853528, 0.008828403654, 0.01150995378, 0.01653114354, 0.02155233330, 0.03095448707, 0.04035664084, 0.07556761660, 0.1415000000");
                    values("0.02019330560, 0.02477031362, 0.03334248832, 0.04136762986, 0.04939148655, 0.06441487032, 0.07943711832, 0.1075647657, 0.1356910730, 0.1883562777, 0.2410208076, 0.3396340902, 0.4382469931, 0.8075500162, 1.499065700", \
                        "0.02019344068, 0.02477065946, 0.03334240411, 0.04136753255, 0.04939149286, 0.06441484781, 0.07943720178, 0.1075648031, 0.1356912498, 0.1883563667, 0.2410207977, 0.3396341410, 0.4382469918, 0.8075500739, 1.499066731", \
                        "0.02157266058, 0.02554117658, 0.03343628786, 0.04136730455, 0.04939152560, 0.06441491802, 0.07943717813, 0.1075648248, 0.1356914182, 0.1883565161, 0.2410210139, 0.3396342708, 0.4382471557, 0.8075501231, 1.499066784", \
                        "0.02970459151, 0.03255519067, 0.03873181018, 0.04514469875, 0.05196802398, 0.06549878764, 0.07970606315, 0.1075648998, 0.1356914588, 0.1883568786, 0.2410212466, 0.3396345326, 0.4382472682, 0.8075502654, 1.499066898", \
                        "0.04306490167, 0.04725849721, 0.05423104807, 0.05998700322, 0.06513570294, 0.07592728053, 0.08778453583, 0.1118691619, 0.1375726332, 0.1883791769, 0.2410217179, 0.3396348483, 0.4382476721, 0.8075504312, 1.499067000", \
                        "0.05290795411, 0.05785854924, 0.06595505011, 0.07264656381, 0.07877707497, 0.08897807691, 0.09921852976, 0.1206499098, 0.1441115241, 0.1914526721, 0.2416267956, 0.3396351513, 0.4382479271, 0.8075506083, 1.499067082", \
                        "0.06175464631, 0.06745443272, 0.07667287060, 0.08419739502, 0.09102174618, 0.1025577141, 0.1128849286, 0.1320912731, 0.1535573395, 0.1977615191, 0.2453422290, 0.3398829961, 0.4382480321, 0.8075506774, 1.499067198", \
                        "0.07394966164, 0.08076286108, 0.09167921312, 0.1004797139, 0.1083737395, 0.1215384976, 0.1333060313, 0.1529486996, 0.1718602929, 0.2117513347, 0.2556896278, 0.3446368073, 0.4390290896, 0.8075509747, 1.499067200", \
                        "0.08482678550, 0.09267864442, 0.1052213345, 0.1152664976, 0.1242140609, 0.1389952353, 0.1520630376, 0.1737159365, 0.1930069373, 0.2292933955, 0.2699591425, 0.3537898908, 0.4439791234, 0.8075509586, 1.499067509", \
                        "0.09841011773, 0.1075657135, 0.1222142393, 0.1339143119, 0.1442816037, 0.1612668355, 0.1761237932, 0.2004167555, 0.2218418961, 0.2575066041, 0.2942903663, 0.3716672726, 0.4564706170, 0.8075937879, 1.499067413", \
                        "0.1107412310, 0.1210469295, 0.1376110217, 0.1508570101, 0.1625782860, 0.1816999632, 0.1983111456, 0.2252162696, 0.2486846105, 0.2873002394, 0.3222080504, 0.3939196122, 0.4737752800, 0.8110517840, 1.499067350", \
                        "0.1251215393, 0.1366918307, 0.1554233275, 0.1704715286, 0.1838000841, 0.2055044960, 0.2242733430, 0.2544278635, 0.2804598867, 0.3227601663, 0.3600549497, 0.4266204379, 0.5008019315, 0.8217287523, 1.499067615", \
                        "0.1385274743, 0.1511853289, 0.1718299699, 0.1885101331, 0.2033244523, 0.2274661214, 0.2483048125, 0.2816261653, 0.3101829052, 0.3561419652, 0.3962282785, 0.4628450179, 0.5321315723, 0.8378595811, 1.499067613", \
                        "0.1534529958, 0.1672261537, 0.1898560371, 0.2082669527, 0.2246845473, 0.2515101511, 0.2746742585, 0.3116080770, 0.3430831705, 0.3933099892, 0.4366778029, 0.5076340098, 0.5731660881, 0.8623921754, 1.502306951", \
                        "0.1676753017, 0.1824152878, 0.2067887908, 0.2267461515, 0.2446195019, 0.2739280254, 0.2992846491, 0.3396873653, 0.3740036916, 0.4284304148, 0.4750520332, 0.5506097667, 0.6172695212, 0.8916868956, 1.511412672");
                }
                fall_transition ("lastcorner_delay_15x15") {
                    index_1("0.01000000000, 0.02037887906, 0.04110247106, 0.08130131637, 0.1554476050, 0.2187394292, 0.2820312533, 0.3798105187, 0.4775897841, 0.6134867272, 0.7493836704, 0.9215172457, 1.093650821, 1.296825411, 1.500000000");
                    index_2("0.0005000000000, 0.0009362476042, 0.001753119153, 0.002517913183, 0.003282707214, 0.004714780371, 0.006146853528, 0.008828403654, 0.01150995378, 0.01653114354, 0.02155233330, 0.03095448707, 0.04035664084, 0.07556761660, 0.1415000000");
                    values("0.008078754897, 0.009916490730, 0.01336268427, 0.01659080648, 0.01981987312, 0.02586808889, 0.03191656363, 0.04324252918, 0.05456886443, 0.07577838366, 0.09698800904, 0.1367034407, 0.1764189937, 0.3251537864, 0.6036591122", \
                        "0.008953957705, 0.01049901823, 0.01359080634, 0.01663442007, 0.01981991855, 0.02586776886, 0.03191659925, 0.04324252203, 0.05456904896, 0.07577823434, 0.09698791536, 0.1367034143, 0.1764189637, 0.3251537489, 0.6036596180", \
                        "0.01320812789, 0.01475045795, 0.01722433568, 0.01957949254, 0.02212834658, 0.02724761023, 0.03267554734, 0.04337314549, 0.05456899997, 0.07577842566, 0.09698811765, 0.1367034279, 0.1764190067, 0.3251537691, 0.6036595229", \
                        "0.02005728781, 0.02214712526, 0.02559730850, 0.02846087221, 0.03108013277, 0.03549812538, 0.03966000164, 0.04836466706, 0.05786544767, 0.07697912579, 0.09720814491, 0.1367035503, 0.1764190294, 0.3251539101, 0.6036593654", \
                        "0.03047182512, 0.03337959377, 0.03811155802, 0.04198452680, 0.04549042608, 0.05137284649, 0.05663365466, 0.06538608829, 0.07314894862, 0.08844035083, 0.1054823285, 0.1402746111, 0.1774465818, 0.3251537419, 0.6036597106", \
                        "0.03814323859, 0.04164224193, 0.04730583104, 0.05191259498, 0.05606245246, 0.06298531973, 0.06913932189, 0.07931372918, 0.08831316002, 0.1031515196, 0.1179321914, 0.1491597163, 0.1833821452, 0.3251539623, 0.6036595926", \
                        "0.04514488561, 0.04917053162, 0.05566786477, 0.06093484496, 0.06566479751, 0.07352565878, 0.08048418667, 0.09193653490, 0.1020188454, 0.1185857313, 0.1331780939, 0.1612792023, 0.1928456093, 0.3271207593, 0.6036597792", \
                        "0.05508348375, 0.05983407083, 0.06748651447, 0.07367026536, 0.07920788671, 0.08837806308, 0.09646147196, 0.1096987700, 0.1212911120, 0.1402314652, 0.1568360445, 0.1841438250, 0.2120763448, 0.3359111003, 0.6036593649", \
                        "0.06428691958, 0.06968195016, 0.07836737959, 0.08537814021, 0.09164731150, 0.1020026265, 0.1111064794, 0.1259650804, 0.1389290358, 0.1600222690, 0.1784339433, 0.2085078593, 0.2351403908, 0.3495641754, 0.6053177983", \
                        "0.07623194465, 0.08242867336, 0.09240750361, 0.1004561158, 0.1076452155, 0.1195022617, 0.1299001132, 0.1468162491, 0.1615220894, 0.1853496426, 0.2060552139, 0.2397058736, 0.2691162229, 0.3741995226, 0.6146008593", \
                        "0.08746365818, 0.09438338975, 0.1055321847, 0.1145236379, 0.1225511084, 0.1357774508, 0.1473601343, 0.1661655046, 0.1824710420, 0.2088104516, 0.2316231855, 0.2685600670, 0.3007112175, 0.4036410814, 0.6299394865", \
                        "0.1009388523, 0.1086916958, 0.1211915154, 0.1312755567, 0.1402765945, 0.1550979134, 0.1680622419, 0.1890746534, 0.2072540370, 0.2365371563, 0.2618184941, 0.3026058978, 0.3379706235, 0.4457680410, 0.6557961206", \
                        "0.1137775494, 0.1222905584, 0.1360291151, 0.1471179086, 0.1570165265, 0.1733110956, 0.1875553174, 0.2106152003, 0.2305348236, 0.2625550265, 0.2901327847, 0.3345015637, 0.3728553214, 0.4891064013, 0.6871646070", \
                        "0.1283037968, 0.1376401723, 0.1527275470, 0.1649141133, 0.1757958127, 0.1937070409, 0.2093577174, 0.2346727143, 0.2565116949, 0.2915534030, 0.3216686510, 0.3699943692, 0.4116513119, 0.5372950183, 0.7296978325", \
                        "0.1422969954, 0.1523908820, 0.1687271818, 0.1819353999, 0.1937325813, 0.2131539128, 0.2301206231, 0.2575495840, 0.2811907279, 0.3190720749, 0.3515728650, 0.4036210069, 0.4483848145, 0.5828698817, 0.7769212518");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0022347116;
            rise_capacitance : 0.0022347414;
            fall_capacitance : 0.0022346817;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            max_capacitance : 0.1123000000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("lastcorner_delay_10x10") {
                    index_1("0.01000000000, 0.02037887906, 0.04110247106, 0.08130131637, 0.1554476050, 0.2820312533, 0.4775897841, 0.7493836704, 1.093650821, 1.500000000");
                    index_2("0.0005000000000, 0.0009125102565, 0.001665349936, 0.003039297795, 0.005546780820, 0.01012298878, 0.01847466217, 0.03371663743, 0.06153355494, 0.1123000000");
                    values("0.05366894563, 0.05805204441, 0.06576812564, 0.07933387247, 0.1033209312, 0.1462346646, 0.2238618932, 0.3651169839, 0.6227000448, 1.092697400", \
                        "0.05729624242, 0.06165745863, 0.06934178069, 0.08288543217, 0.1068902150, 0.1498515350, 0.2275177157, 0.3687894353, 0.6263757029, 1.096371368", \
                        "0.06467463336, 0.06897548559, 0.07658141421, 0.09006267691, 0.1140821104, 0.1571502704, 0.2349485518, 0.3763164120, 0.6339560393, 1.103978971", \
                        "0.07763907945, 0.08190554512, 0.08944902921, 0.1028603280, 0.1268594020, 0.1700072364, 0.2479603553, 0.3894794028, 0.6472216144, 1.117302333", \
                        "0.09354687744, 0.09789667556, 0.1055286971, 0.1190343557, 0.1431689475, 0.1862936824, 0.2643183493, 0.4059688031, 0.6638326101, 1.133994646", \
                        "0.1106678503, 0.1151594997, 0.1228952362, 0.1363768814, 0.1603905368, 0.2037224852, 0.2819794065, 0.4236814022, 0.6816402856, 1.151886730", \
                        "0.1258810724, 0.1307122550, 0.1387813299, 0.1524412530, 0.1763820284, 0.2195192218, 0.2977922174, 0.4398937503, 0.6978835623, 1.168189772", \
                        "0.1358482334, 0.1412990416, 0.1500522125, 0.1642241956, 0.1882866804, 0.2312525077, 0.3093315355, 0.4513747921, 0.7097918775, 1.180112390", \
                        "0.1385454324, 0.1447854257, 0.1545953078, 0.1697492175, 0.1942798184, 0.2371769023, 0.3150579990, 0.4569419759, 0.7153766690, 1.186011421", \
                        "0.1336324743, 0.1406876785, 0.1517028424, 0.1682908285, 0.1937736314, 0.2368203640, 0.3145383049, 0.4562746868, 0.7145825604, 1.185457672");
                }
                cell_fall ("lastcorner_delay_10x10") {
                    index_1("0.01000000000, 0.02037887906, 0.04110247106, 0.08130131637, 0.1554476050, 0.2820312533, 0.4775897841, 0.7493836704, 1.093650821, 1.500000000");
                    index_2("0.0005000000000, 0.0009125102565, 0.001665349936, 0.003039297795, 0.005546780820, 0.01012298878, 0.01847466217, 0.03371663743, 0.06153355494, 0.1123000000");
                    values("0.06836367392, 0.07131579537, 0.07612712974, 0.08380721716, 0.09610840048, 0.1164571704, 0.1517283535, 0.2151121243, 0.3305025579, 0.5410004118", \
                        "0.07219355522, 0.07513833326, 0.07994386917, 0.08762164119, 0.09992553161, 0.1202786253, 0.1555526219, 0.2189378018, 0.3343293515, 0.5448273061", \
                        "0.08094246936, 0.08387370142, 0.08866446916, 0.09633509345, 0.1086451474, 0.1290113680, 0.1642975804, 0.2276906479, 0.3430870375, 0.5535888513", \
                        "0.09909062221, 0.1020045401, 0.1067812693, 0.1144557010, 0.1267941401, 0.1472034059, 0.1825299234, 0.2459516276, 0.3613662725, 0.5718796250", \
                        "0.1316105062, 0.1346502657, 0.1395696082, 0.1473972702, 0.1598885261, 0.1804245920, 0.2158303936, 0.2792884681, 0.3947293497, 0.6052592654", \
                        "0.1755901389, 0.1790622727, 0.1845851582, 0.1931675936, 0.2065301420, 0.2279447614, 0.2639302302, 0.3274207361, 0.4428299683, 0.6533434744", \
                        "0.2288451388, 0.2329458725, 0.2393764692, 0.2490696149, 0.2635425832, 0.2859046344, 0.3225960578, 0.3868886603, 0.5025018840, 0.7129157354", \
                        "0.2886577584, 0.2934437417, 0.3009233232, 0.3120768746, 0.3282146188, 0.3519987109, 0.3896016041, 0.4540208883, 0.5701542198, 0.7809255244", \
                        "0.3526598645, 0.3581032200, 0.3666091344, 0.3792568546, 0.3973488661, 0.4230656653, 0.4619840189, 0.5268418476, 0.6427537174, 0.8540330149", \
                        "0.4192372874, 0.4252825138, 0.4347395380, 0.4487968016, 0.4688216680, 0.4967970534, 0.5374260633, 0.6030254900, 0.7188414072, 0.9298164135");
                }
                rise_transition ("lastcorner_delay_10x10") {
                    index_1("0.01000000000, 0.02037887906, 0.04110247106, 0.08130131637, 0.1554476050, 0.2820312533, 0.4775897841, 0.7493836704, 1.093650821, 1.500000000");
                    index_2("0.0005000000000, 0.0009125102565, 0.001665349936, 0.003039297795, 0.005546780820, 0.01012298878, 0.01847466217, 0.03371663743, 0.06153355494, 0.1123000000");
                    values("0.02386348395, 0.02915154587, 0.03891153353, 0.05690457012, 0.08993722529, 0.1503406019, 0.2606052912, 0.4618375081, 0.8290858776, 1.499318773", \
                        "0.02386747068, 0.02915585472, 0.03891531440, 0.05690643293, 0.08993757970, 0.1503406278, 0.2606053014, 0.4618374978, 0.8290858749, 1.499318824", \
                        "0.02389808131, 0.02918227701, 0.03893350753, 0.05691452861, 0.08993914040, 0.1503407031, 0.2606053173, 0.4618375228, 0.8290858131, 1.499318767", \
                        "0.02438532248, 0.02953910290, 0.03913041594, 0.05698916135, 0.08995381578, 0.1503415006, 0.2606052894, 0.4618375442, 0.8290858666, 1.499318812", \
                        "0.02564177208, 0.03070449141, 0.04017373440, 0.05786415291, 0.09048885019, 0.1505754605, 0.2606086606, 0.4618375690, 0.8290858668, 1.499318808", \
                        "0.02784503089, 0.03258048484, 0.04155895419, 0.05869802617, 0.09113106138, 0.1512452477, 0.2611589178, 0.4619834913, 0.8290859131, 1.499318813", \
                        "0.03169214749, 0.03600762900, 0.04426978313, 0.06045092462, 0.09194742824, 0.1515965124, 0.2617392140, 0.4625904477, 0.8293629451, 1.499318874", \
                        "0.03706613822, 0.04111005807, 0.04867407977, 0.06359589154, 0.09363164922, 0.1522033234, 0.2619327179, 0.4631058736, 0.8299010342, 1.499583167", \
                        "0.04329444250, 0.04736876095, 0.05455780530, 0.06832802763, 0.09650518572, 0.1534113743, 0.2622985707, 0.4633079912, 0.8303621733, 1.500053868", \
                        "0.04977508000, 0.05412050523, 0.06137297755, 0.07438935543, 0.1007278618, 0.1554458670, 0.2630013604, 0.4635790590, 0.8306891574, 1.500451498");
                }
                fall_transition ("lastcorner_delay_10x10") {
                    index_1("0.01000000000, 0.02037887906, 0.04110247106, 0.08130131637, 0.1554476050, 0.2820312533, 0.4775897841, 0.7493836704, 1.093650821, 1.500000000");
                    index_2("0.0005000000000, 0.0009125102565, 0.001665349936, 0.003039297795, 0.005546780820, 0.01012298878, 0.01847466217, 0.03371663743, 0.06153355494, 0.1123000000");
                    values("0.01643215165, 0.01876054277, 0.02285649350, 0.03007540653, 0.04298048497, 0.06665534631, 0.1109429782, 0.1935705855, 0.3457840264, 0.6240532242", \
                        "0.01643806418, 0.01876714505, 0.02286343634, 0.03008053570, 0.04298282068, 0.06665591165, 0.1109430357, 0.1935707003, 0.3457840120, 0.6240532732", \
                        "0.01646240944, 0.01879577715, 0.02289389358, 0.03010674071, 0.04299909555, 0.06666238203, 0.1109445836, 0.1935708952, 0.3457840768, 0.6240533530", \
                        "0.01655900076, 0.01889586023, 0.02299110012, 0.03018786233, 0.04305047865, 0.06668470184, 0.1109506333, 0.1935717909, 0.3457839981, 0.6240534639", \
                        "0.01811566755, 0.02031742915, 0.02420424094, 0.03110467748, 0.04364790037, 0.06700467105, 0.1110738938, 0.1935989746, 0.3457861141, 0.6240532288", \
                        "0.02214080311, 0.02432155797, 0.02811418209, 0.03483239265, 0.04705161466, 0.06975841854, 0.1126699082, 0.1941071022, 0.3458247803, 0.6240539494", \
                        "0.02765386017, 0.02996066233, 0.03376611874, 0.04018832253, 0.05168134532, 0.07337639656, 0.1155328795, 0.1961436691, 0.3468372041, 0.6241106348", \
                        "0.03386459378, 0.03644627023, 0.04057738385, 0.04713423114, 0.05814793320, 0.07856360495, 0.1187820914, 0.1980741670, 0.3483489870, 0.6253136600", \
                        "0.04015416661, 0.04304557656, 0.04761451858, 0.05465467973, 0.06572694371, 0.08517436201, 0.1233362221, 0.2002786546, 0.3494660237, 0.6264604233", \
                        "0.04624920456, 0.04944069697, 0.05445516521, 0.06207615266, 0.07363474855, 0.09263007594, 0.1289740611, 0.2032976611, 0.3504588831, 0.6274498571");
                }
            }
        }
    }
}
