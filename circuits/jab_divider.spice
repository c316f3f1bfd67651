* ------------------------------------------------------------------------------
* jab_divider.spice  10 Mohm rhigh divider, 50 equal units
* ------------------------------------------------------------------------------
* Taps count units from vss: t20 at 10, t22 at 11, t40 at 20.

.subckt jab_divider vout vss t40 t22 t20

* unit 200 kohm, narrow to keep the tap lag short
XR01  n01   vss   vss  rhigh  w=0.5u  l=67.6u
XR02  n02   n01   vss  rhigh  w=0.5u  l=67.6u
XR03  n03   n02   vss  rhigh  w=0.5u  l=67.6u
XR04  n04   n03   vss  rhigh  w=0.5u  l=67.6u
XR05  n05   n04   vss  rhigh  w=0.5u  l=67.6u
XR06  n06   n05   vss  rhigh  w=0.5u  l=67.6u
XR07  n07   n06   vss  rhigh  w=0.5u  l=67.6u
XR08  n08   n07   vss  rhigh  w=0.5u  l=67.6u
XR09  n09   n08   vss  rhigh  w=0.5u  l=67.6u
XR10  t20   n09   vss  rhigh  w=0.5u  l=67.6u
XR11  t22   t20   vss  rhigh  w=0.5u  l=67.6u
XR12  n12   t22   vss  rhigh  w=0.5u  l=67.6u
XR13  n13   n12   vss  rhigh  w=0.5u  l=67.6u
XR14  n14   n13   vss  rhigh  w=0.5u  l=67.6u
XR15  n15   n14   vss  rhigh  w=0.5u  l=67.6u
XR16  n16   n15   vss  rhigh  w=0.5u  l=67.6u
XR17  n17   n16   vss  rhigh  w=0.5u  l=67.6u
XR18  n18   n17   vss  rhigh  w=0.5u  l=67.6u
XR19  n19   n18   vss  rhigh  w=0.5u  l=67.6u
XR20  t40   n19   vss  rhigh  w=0.5u  l=67.6u
XR21  n21   t40   vss  rhigh  w=0.5u  l=67.6u
XR22  n22   n21   vss  rhigh  w=0.5u  l=67.6u
XR23  n23   n22   vss  rhigh  w=0.5u  l=67.6u
XR24  n24   n23   vss  rhigh  w=0.5u  l=67.6u
XR25  n25   n24   vss  rhigh  w=0.5u  l=67.6u
XR26  n26   n25   vss  rhigh  w=0.5u  l=67.6u
XR27  n27   n26   vss  rhigh  w=0.5u  l=67.6u
XR28  n28   n27   vss  rhigh  w=0.5u  l=67.6u
XR29  n29   n28   vss  rhigh  w=0.5u  l=67.6u
XR30  n30   n29   vss  rhigh  w=0.5u  l=67.6u
XR31  n31   n30   vss  rhigh  w=0.5u  l=67.6u
XR32  n32   n31   vss  rhigh  w=0.5u  l=67.6u
XR33  n33   n32   vss  rhigh  w=0.5u  l=67.6u
XR34  n34   n33   vss  rhigh  w=0.5u  l=67.6u
XR35  n35   n34   vss  rhigh  w=0.5u  l=67.6u
XR36  n36   n35   vss  rhigh  w=0.5u  l=67.6u
XR37  n37   n36   vss  rhigh  w=0.5u  l=67.6u
XR38  n38   n37   vss  rhigh  w=0.5u  l=67.6u
XR39  n39   n38   vss  rhigh  w=0.5u  l=67.6u
XR40  n40   n39   vss  rhigh  w=0.5u  l=67.6u
XR41  n41   n40   vss  rhigh  w=0.5u  l=67.6u
XR42  n42   n41   vss  rhigh  w=0.5u  l=67.6u
XR43  n43   n42   vss  rhigh  w=0.5u  l=67.6u
XR44  n44   n43   vss  rhigh  w=0.5u  l=67.6u
XR45  n45   n44   vss  rhigh  w=0.5u  l=67.6u
XR46  n46   n45   vss  rhigh  w=0.5u  l=67.6u
XR47  n47   n46   vss  rhigh  w=0.5u  l=67.6u
XR48  n48   n47   vss  rhigh  w=0.5u  l=67.6u
XR49  n49   n48   vss  rhigh  w=0.5u  l=67.6u
XR50  vout  n49   vss  rhigh  w=0.5u  l=67.6u

.ends jab_divider
