/* Made-up leakage_power groups in the kit's form, with one condition in the other order */
        leakage_power () {
            value : 0.0002;
            when : "B&!A";
        }
        leakage_power () {
            value : 0.0001;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.004;
            when : "A&B";
        }
        leakage_power () {
            value : 0.0003;
            when : "A&!B";
        }
