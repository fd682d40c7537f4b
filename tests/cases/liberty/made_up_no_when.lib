/* Made-up leakage_power groups, the second without its condition */
        leakage_power () {
            value : 0.0002;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0001;
        }
