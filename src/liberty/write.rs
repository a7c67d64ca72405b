//! Liberty writer.
