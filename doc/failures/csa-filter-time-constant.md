# Compensation filter time constant

The first filter gave tau_c of 21 us at typical, below the 40 us that the return budget needs. The series device was made a twentieth of its replica, which gives 63 us at typical. At the fast corner the replica current rises with leakage and tau_c falls to 27 us.
