module sky130_iw_sc_hd__a_1 ();
endmodule
module sky130_iw_sc_hd__b_1 ();
endmodule
module sky130_iw_sc_hd__c_1 ();
endmodule
