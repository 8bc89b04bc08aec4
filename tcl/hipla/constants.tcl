# Physical constants

namespace eval ::hipla::constants {
    # Use exact SI values
    # ngspice itself still uses the CODATA 2014 values (1.38064852e-23 J/K and
    # 1.6021766208e-19 C in its const.h), which put its thermal voltage 3.4e-7 lower.
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19

    # Keep k/q to ten digits
    # The device tables were built with this value, and the quotient of the two
    # above differs from it in the twelfth digit.
    variable k_over_q 8.617333262e-5

    # Offset Celsius to kelvin
    variable kelvin 273.15
}

package provide hipla::constants 0.1
