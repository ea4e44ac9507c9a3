module lewlock_ctrl (BOOST,
    EN);
 output BOOST;
 input EN;

 wire boost_g;
 wire \dly[1] ;
 wire \dly[2] ;

 sky130_fd_sc_hd__clkdlybuf4s50_1 \g_dly[0].u_dly  (.A(EN),
    .X(\dly[1] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 \g_dly[1].u_dly  (.A(\dly[1] ),
    .X(\dly[2] ));
 sky130_fd_sc_hd__nor2b_1 _6_ (.A(\dly[2] ),
    .B_N(EN),
    .Y(boost_g));
 sky130_fd_sc_hd__buf_8 u_boost_buf (.A(boost_g),
    .X(BOOST));
endmodule
