VERSION 5.8 ;
MACRO sky130_iw_sc_hd__a_1
END sky130_iw_sc_hd__a_1
MACRO sky130_iw_sc_hd__c_1
END sky130_iw_sc_hd__c_1
END LIBRARY
